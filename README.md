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
comparator that reads the RC-filtered output. The feedback amplifier's tail
is referenced to the midpoint of VREFH and VREFL, so its output and the
calibrated offset do not move with the supply, and once calibration is done
filters quiet the replica chain and the follower bias.

```
 IN (50 ohm, 1.2 V) --> main_pair ------------------> OUTP, OUTN --> 250 fF each
                        |      ^ FBI                      |
                    SRC v      | FBO (joined at top)      +--> cal_filter --> strongarm
                        fb_amp: SRC follower -> feedback pair                  |  ^ COMP_CLK
                                                ^ second gate        DECISION v  |
 VREFH, VREFL --> rdac6 -- VDAC --> NMOS replica -> PMOS replica -> filter sar_cal --+--> done, sat
                    ^                                                    |  ^
                    +------------------- D5..D0 ---------------------------+  clk, rst_n, cal_en
 IBIAS --> bias_mirror --> VBN, VBC, VBP to every tail and follower source
```

## Results

The table below gives each row of the specification from the sign-off run
`signoff run signoff/rusty_splitter.toml` (signoff 1.6c) of 2026-12-25 at
commit 91bab70, which ends SIGNOFF PASS. balun_core is simulated from its
layout: Magic extracts layout/balun_core.tcl's drawing with its wiring
capacitance, and every bench that holds the core includes that netlist. The
blocks not yet drawn (bias_mirror, rdac6, cal_filter, strongarm and the
logic's standard cells) are simulated from their schematics, so the sign-off
table labels these mixed decks "on the schematic". The Netlist column says
which the figure depends on. Offset rows hold 20 mismatch samples at each
corner, and the worst sample is given.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Conversion gain at 10 MHz (ac), dB | 12 min | 16.69 | 18.57 | 14.68 | extracted core | met |
| Gain boost over the held pair (ac), dB | 3 min | 4.21 | 4.23 | 4.11 | extracted core | met |
| -3 dB bandwidth (ac), MHz | 100 min | 148.8 | 132.9 | 161.7 | extracted core | met |
| Phase of OUTP against OUTN at 50 MHz (ac), deg | 180 +- 5 | 181.6 | 181.1 | 181.9 | extracted core | met |
| Phase margin of the tail loop (loop), deg | 45 min | 74.6 | 75.5 | 77.0 | extracted core | met |
| Settling after the supply ramp (startup), us | 1 max | 0.456 | 0.496 | 0.572 | extracted core | met |
| Offset after calibration, worst of 20 samples (cal), mV | 25 max | 7.69 | 7.81 | 5.98 | extracted core | met |
| Offset before calibration, worst of 20 samples (cal), mV | reported | 42.1 | 44.0 | 40.2 | extracted core | reported |
| Calibration time (cal), us | 2 max | 1.58 | 1.58 | 1.58 | extracted core | met |
| Whole circuit, gain of a 10 MHz tone (system), dB | 12 min | 16.68 | 18.56 | 14.67 | extracted core | met |
| Supply power after calibration (system), mW | 2 max at tt | 1.40 | | | extracted core | met |
| Input-referred noise at 1 MHz (noise, stretch), nV/rtHz | 8 max | 30.1 | 27.7 | 32.6 | extracted core | missed |
| Model against transistors, gain at 10 MHz (model), dB | 0.5 max | 0.003 | 0.007 | 0.002 | model, extracted core | met |
| HD3 at 200 mVpp, 10 MHz (model, stretch), dBc | -50 max | -59.1 | -60.0 | -57.5 | model | met |
| Logic bench around the model (logic), failures | 0 max | 0 | | | model and RTL | met |
| Unknown outputs after reset in Icarus (reset) | 0 max | 0 | | | RTL | met |
| Routing violations in the stock OpenROAD flow (flow) | 0 max | 0 | | | sky130hd | met |
| Setup slack at slow and fast with 5 % derate (flow), ns | 0 min | 76.98 | | | sky130hd | met |
| Hold slack at slow and fast with 5 % derate (flow), ns | 0 min | 0.171 | | | sky130hd | met |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Comparator offset, mean - 3 sigma and mean + 3 sigma of 20 samples, the larger, mV | -3.5 to 3.5 | 2.45 | 2.16 | -3.07 | schematic (strongarm) |
| Comparator input at each clock edge, worst of 20 samples, mV | 1 max | 0.16 | 0.42 | 0.09 | extracted core |
| Least headroom of the main tail, SRC follower and feedback pair and tail, mV | 0 min | 56.8 | 68.7 | 38.2 | extracted core |
| rdac6 steps at or below zero | 0 max | 0 | 0 | 0 | schematic (rdac6) |
| rdac6 largest DNL, LSB | 0.5 max | 1.9e-5 | 1.8e-5 | 2.7e-4 | schematic (rdac6) |
| Output offset per code, fitted by the model bench, mV | -20.5 to -2.94 | -6.40 | -8.10 | -4.92 | extracted core |
| Supply rejection at 1 MHz, input-referred (supply), dB | 40 min | 45.6 | 56.9 | 46.0 | extracted core |
| Offset with VDD moved to the ends of 1.71 to 1.89 V, code held (cal_supply), mV | 25 max | 6.15 | 8.46 | 4.75 | extracted core |
| Macro current with IBIAS at zero (idle), uA | 5 max | 0.048 | 0.54 | 0.027 | extracted core |
| HD3 at 200 mVpp, 10 MHz (tone), dBc | -50 max | -64.6 | -66.0 | -62.5 | extracted core |
| HD2 at 200 mVpp, 10 MHz (tone, stretch), dBc | -50 max | -37.3 | -37.8 | -36.4 | extracted core |

The logic, reset and flow benches have no corner of the analog kind: the
logic bench runs sar_cal in d_cosim around the Verilog-A model, and the flow
times sar_cal at its own slow (ss, -40 C, 1.60 V) and fast (ff, 100 C,
1.95 V) libraries. doc/datasheet.rst gives the noise contributors, the
offset against supply and temperature, the distortion at larger levels, the
requirements on VREFH and VREFL, the model's fitted parameters, the logic
cases and the calibration timing, with plots drawn by
doc/plots/plot_datasheet.py from the sign-off run of commit 393ee45, whose
figures match this run's, at the precision given here, on every row but the
model's. The four planted faults are caught in this run and in the core's
own: short_feedback_load by the boost row, swapped_string_references by the
trim step row, comp_clk_with_code by the logic bench, and
pair_drain_on_other_output by LVS.

signoff/pending lists every row and part not met or not built, with its
reason: the noise row and the own HD2 row, both stretch rows, and the
supply rejection at three crossings. doc/crossings.rst gives the block
benches at the eight crossings of the specification's ranges on the
extracted core. The least bandwidth there is 109 MHz, every trim code lies
between 30 and 32, and the only misses are the supply rejection at sf_cold,
slow_hot and fast_high_passives, kept with their reason.

### Drawn core

![balun_core as drawn](doc/plots/balun_core_layout.png)

balun_core (main_pair, fb_replica and fb_amp) is drawn by
layout/balun_core.tcl with the kit's device generators and kit inverter
cells. The main pair's row places the replica follower M7 at its centre,
between mirrored halves of M2 and M1, with two VSS dummy fingers at each
end, so the centroids of M1, M2 and M7 coincide. The tail units lie in one
array, the followers each in their own n-well, the feedback pair ABBA ABBA,
the reference device between the two tail copies, the resistor groups
interleaved with dummies, and guard rings round each group. The filter
resistors lie in two bands, one over an n-well on VDD, and the MIM
capacitors sit over devices. The run `signoff run signoff/balun_core.toml`
(signoff 1.6c, 2026-12-25, commit 91bab70) ends SIGNOFF PASS: DRC in
KLayout and Magic, LVS, extraction, and core_gain of 17.20, 19.22 and
15.06 dB at tt, ss_cold and ff_hot on the extraction; its planted layout
fault is caught by LVS. The core's area is 16196 um^2 (balun_core.area_um2)
and its extracted wiring capacitance 1543 fF (balun_core.wiring_fF), of
which FBI carries 7.6 fF.

## Set-up and use

The machine needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice with
XSPICE, OSDI and its Icarus bridge (ivlng), Icarus Verilog, OpenVAF, Magic,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3
with pip, and `signoff`, the project's sign-off tool; the layout picture
needs KLayout's Python module (`$PYTHON_EXE`). Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
is on the pending list.

The main job builds the netlists, the logic, the model and the layout, then
runs the system bench at typical: it calibrates from reset, converts a
10 MHz tone, and prints gain, offset, code and power.

    make main

The tests install the Python packages they need, build everything, and run
the unit tests of the measurement, fitting, logic-checking and flow-report
code, and the RTL testbench of sar_cal.

    make check

`make ac CORNER=ss_cold` (and loop, startup, cal, cal_supply, system, noise,
supply, idle, tone, drift, comparator, dac) runs one bench at one corner, and `signoff sim
signoff/rusty_splitter.toml model --corner ss_cold` runs the model bench.
`make model` compiles model/rusty_splitter.va with OpenVAF into
build/model/, `make logic` runs the logic bench, `make reset-test` the
Icarus reset test, and `make flow` takes sar_cal through the stock OpenROAD
flow into build/flow. `make layout` draws balun_core into
build/layout/balun_core.gds, and `make layout-plot` redraws
doc/plots/balun_core_layout.png from it. `make plots` redraws the
datasheet's curves from the last sign-off run in build/signoff.
`make tone-levels` runs the tone bench at output levels from 20 mVpp to
1.4 Vpp and prints HD2, HD3 and the 1 dB compression point, outside CI.
`make crossings` runs the block benches at the crossings of the ranges,
outside CI, and writes doc/crossings.rst (`CROSSINGS_ARGS="--cores 0-5
--jobs 6"` spreads the runs over six cores). `.ci/run` builds from scratch,
runs the tests, runs `signoff run` on each configuration in signoff/ and
prints signoff/pending.

## Layout of the repository

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols; gen_rdac6.py types out rdac6.sch |
| spice/ | balun_core and rusty_splitter, hand-written |
| rtl/ | sar_cal.sv and its d_cosim shell |
| benches/ | ngspice decks, their shared pieces in lib/, measure.py, crossings.py, the model, logic and reset benches |
| model/ | the Verilog-A model of the balun and its comparator |
| layout/ | the Magic script of balun_core and its plot script |
| flow/ | the OpenROAD flow settings, constraints and script of sar_cal |
| signoff/ | the configurations, the copied limits, the crossings and the pending list |
| tests/ | pytest of the project's measurement code, the RTL testbench, test cases and planted faults |
| doc/ | datasheet, design review, crossings table, design notes, plots and their script |
