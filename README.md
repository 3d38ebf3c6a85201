# rusty-splitter

rusty-splitter is an SKY130 hard macro that turns a single-ended sensor or
line signal into the differential drive of a high-speed ADC sampler. It is an
active balun after "An Active Balun for High-CMRR IC Design" (Centurelli et
al., section II): a resistor-loaded NMOS pair takes the input on one gate,
and a feedback amplifier senses the pair's coupled-source node, inverts it and
drives the other gate. The differential input then grows by (1+2T)/(1+T) and
the common mode falls by 1/(1+T), where T is the loop gain. A 6-bit R-string
DAC trims the output offset through a replica level-shift chain, and the
SystemVerilog SAR `sar_cal` sets its code at every start-up from a StrongARM
comparator that reads the RC-filtered output.

```
 IN (50 ohm, 1.2 V) --> main_pair ------------------> OUTP, OUTN --> 250 fF each
                        |      ^ FBI                      |
                    SRC v      | FBO (joined at top)      +--> cal_filter --> strongarm
                        fb_amp: SRC follower -> feedback pair                  |  ^ COMP_CLK
                                                ^ second gate        DECISION v  |
 VREFH, VREFL --> rdac6 -- VDAC --> NMOS replica -> PMOS replica         sar_cal --+--> done, sat
                    ^                                                    |  ^
                    +------------------- D5..D0 ---------------------------+  clk, rst_n, cal_en
 IBIAS --> bias_mirror --> VBN, VBC, VBP to every tail and follower source
```

## Results

The table below gives each row of the specification from the sign-off run
`signoff run signoff/rusty_splitter.toml` (signoff 1.6c) of 2026-12-24 on
the schematic netlists, with junction areas and estimated wire loads. The
worst value over the three corners is given, with the corner where it falls.
Offset rows hold 20 mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain at 10 MHz (ac) | 12 dB min | 16.85 | 18.71 | 14.88 | met on the schematic |
| Gain boost over the held pair (ac) | 3 dB min | 4.57 | 4.57 | 4.47 | met |
| -3 dB bandwidth (ac) | 100 MHz min | 142.8 | 134.0 | 152.3 | met on the schematic |
| Phase of OUTP against OUTN at 50 MHz (ac) | 180 +- 5 deg | 178.9 | 179.0 | 178.8 | met |
| Phase margin of the tail loop (loop) | 45 deg min | 100.4 | 97.5 | 104.5 | met |
| Settling after the supply ramp (startup) | 1 us max | 0.31 | 0.33 | 0.30 | met |
| Offset after calibration, worst of 20 samples (cal) | 25 mV max | 13.0 | 16.4 | 9.4 | met |
| Offset before calibration, worst of 20 samples (cal) | reported | 75.4 | 72.9 | 88.3 | reported |
| Calibration time (cal) | 2 us max | 1.58 | 1.58 | 1.58 | met |
| Whole circuit, gain of a 10 MHz tone (system) | 12 dB min | 16.81 | 18.66 | 14.86 | met |
| Supply power after calibration (system) | 2 mW max at tt | 1.06 | 0.94 | 1.19 | met |
| Input-referred noise at 1 MHz (noise, stretch) | 8 nV/rtHz max | 46.2 | 44.0 | 48.6 | missed |
| Model agreement, HD3, logic bench, reset test, flow | | | | | not built yet |

The project adds rows of its own, from the same run: the comparator's
input-referred offset (2.90 mV at 3 sigma at worst, limit 3.5 mV), the
settling of the comparator input at each clock edge (0.80 mV at worst,
limit 1 mV), and the least headroom of the main tail, the SRC follower's
source and the feedback pair and tail (37.8 mV at ff_hot, limit 0 mV).
The trim code lands on 25 to 33 at tt, 28 to 36 at ss_cold and 22 to 30 at
ff_hot over the samples. signoff/pending lists every row and part not met or
not built, with its reason.

## Set-up and use

The machine needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with
XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Python 3 with pip, and
`signoff`, the project's sign-off tool. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list.

The main job builds the netlists and the logic, then runs the system bench at
typical: it calibrates from reset, converts a 10 MHz tone, and prints gain,
offset, code and power.

    make main

The tests install the Python packages they need, build everything, and run
the unit tests of the measurement code and the RTL testbench of sar_cal.

    make check

`make ac CORNER=ss_cold` (and loop, startup, cal, system, noise, comparator)
runs one bench at one corner. `.ci/run` builds from scratch, runs the tests,
runs `signoff run` on each configuration in signoff/ and prints
signoff/pending.

## Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols; gen_rdac6.py types out rdac6.sch |
| spice/ | balun_core and rusty_splitter, hand-written |
| rtl/ | sar_cal.sv and its d_cosim shell |
| benches/ | ngspice decks, their shared pieces in lib/, and measure.py |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest of measure.py, the RTL testbench, planted faults |
| doc/ | design review and design notes |
