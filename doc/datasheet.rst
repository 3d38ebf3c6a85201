============================================
rusty-splitter active balun with offset trim
============================================

1 Description
=============

rusty-splitter is an SKY130 analog hard macro that turns a single-ended
sensor or line signal into the differential drive of a high-speed ADC
sampler. It gives 14.7 dB or more of conversion gain with a -3 dB bandwidth
of 132 MHz or more over the corners, calibrates its output offset at every
start-up, and holds that offset against the supply.

The signal path is a resistor-loaded NMOS pair (main_pair) with a cascoded
tail. IN drives one gate. A feedback amplifier (fb_amp) senses the pair's
coupled-source node SRC through a PMOS source follower, inverts and amplifies
it in a resistor-loaded NMOS pair, and drives the other gate, so the common
mode at the tail is held by feedback. With loop gain T the differential input
grows by (1+2T)/(1+T) for a symmetric pair and the common mode falls by
1/(1+T), as in "An Active Balun for High-CMRR IC Design" (Centurelli et al.,
section II). The IN device has eight times the gate area of the other, for
its flicker noise, so the pair is slightly asymmetric and the model of
section 9 weights the two gates by their transconductance.

The feedback pair's tail carries 2 (VDD - X) / RF, where X is held by a small
amplifier at the midpoint of VREFH and VREFL, so the feedback output rests at
that midpoint whatever the supply. A 6-bit R-string DAC (rdac6) across the
reference window drives the feedback pair's second input through a replica
of the two level shifts (fb_replica), and so moves the output offset in
steps of 4.9 to 8.1 mV. The calibration logic sar_cal reads the RC-filtered
output (cal_filter) with a StrongARM comparator (strongarm) while the input
rests at its common mode, and sets the code by successive approximation.
Once CAL_DONE is high, low-pass filters quiet the replica's output and the
SRC follower's bias. A cascode mirror (bias_mirror) makes every bias from
one bench current. A macro powered up with no bench current draws under
1 uA, but once the bench current is removed from a running macro the
current falls only slowly.
main_pair, fb_replica and fb_amp form balun_core, which is drawn and
extracted.

The block diagram below shows the signal path and the calibration loop.

::

   IN (50 ohm, 1.2 V) --> main_pair ---------------------> OUTP, OUTN --> 250 fF each
                           |      ^ FBI                       |
                       SRC v      | FBO                       +--> cal_filter --> strongarm
                           fb_amp: SRC follower -> feedback pair                    |  ^ COMP_CLK
                                   tail 2 (VDD - X)/RF ^ RP      DECISION v  |
   VREFH, VREFL --> rdac6 -- VDAC --> fb_replica: NMOS -> PMOS -> filter   sar_cal --+--> CAL_DONE, CAL_SAT
        |             ^                                                     |  ^
        +-> X         +------------------- D5..D0 --------------------------+  CLK, RST_N, CAL_EN
   IBIAS --> bias_mirror --> VBN, VBC, VBP to every tail and follower source

2 Pins
======

The analog macro (rusty_splitter) has the pins below. D5 to D0, COMP_CLK,
DECISION and CAL_DONE connect it to sar_cal, which is synthesised with the
kit's sky130_fd_sc_hd cells.

========== ========= ===========================================================
Pin        Direction Function
========== ========= ===========================================================
VDD        supply    1.71 to 1.89 V
VSS        supply    ground and substrate
IN         input     single-ended signal at 1.2 V common mode, through 50 ohm
OUTP       output    positive output, rises with IN, 250 fF sampler load
OUTN       output    negative output, 250 fF sampler load
IBIAS      input     20 uA bench current into the macro
VREFH      input     top of the reference window, 1.235 V
VREFL      input     bottom of the reference window, 1.165 V
D5 to D0   input     trim code from sar_cal, D5 the MSB
COMP_CLK   input     comparator strobe from sar_cal, rising edge decides
DECISION   output    high when the filtered OUTP was above OUTN at the strobe
CAL_DONE   input     done of sar_cal; high turns on the filters of RP and VBP
========== ========= ===========================================================

IN, VREFH, VREFL and IBIAS reach transistor gates or a diode-connected
device directly and carry no protection of their own. They rely on the pad
ring's ESD protection.

sar_cal has the ports below. Its outputs are registered and clocked on the
rising edge of CLK.

========== ========= ===========================================================
Port       Direction Function
========== ========= ===========================================================
clk        input     bench clock, 10 MHz
rst_n      input     asynchronous reset, active low
cal_en     input     a rising edge starts a calibration, synchronised in two flops
decision   input     DECISION of the macro
code[5:0]  output    trim code to D5..D0, 100000 after reset
comp_clk   output    comparator strobe to COMP_CLK
done       output    CAL_DONE, high from the last decision until the next start
sat        output    CAL_SAT, high when the final code is 0 or 63
========== ========= ===========================================================

3 Operating conditions
======================

Every figure of section 4 holds over the conditions below. The corners tt,
ss_cold and ff_hot of the sign-off run combine them as given in the last
column.

========================== ================ ==========================================
Condition                  Range            Sign-off corners
========================== ================ ==========================================
Supply VDD                 1.71 to 1.89 V   tt 1.8 V, ss_cold 1.71 V, ff_hot 1.89 V
Temperature                -40 to 105 C     tt 27 C, ss_cold -40 C, ff_hot 105 C
Process                    tt, ss, ff       ss_cold with high R and C, ff_hot with low
Input common mode          1.2 V            through 50 ohm
Load a side                250 fF           plus cal_filter
Bench current IBIAS        20 uA
Reference window           1.165 to 1.235 V VREFL to VREFH
Clock of sar_cal           10 MHz           edges of 1 ns in the benches
========================== ================ ==========================================

VREFH and VREFL must be symmetric about the input common mode, because the
feedback output rests at their midpoint. The window must be 70 mV wide. A
window narrower than about 50 mV no longer spans the null over mismatch,
and a wider one makes each trim step larger. The references reach the
output twice. Their difference sets the DAC level, which moves the output
by about 5.6 times (6.4 mV for one 1.09 mV step at tt). Their mean sets the
feedback output, which moves the output by about 1.4 times. Noise on the
references is filtered by the RP filter above 12 kHz after calibration,
but below that it reaches the output with these gains, so the references
should be quiet to within about 10 uV rms over 1 kHz to 100 kHz for the
offset to hold within 0.1 mV. The macro draws 4.1 uA at tt from VREFH into
VREFL through the DAC string, and nothing else from them.

4 Electrical characteristics
============================

The table gives each row of the specification with its limit and the least
(min), typical (tt) and greatest (max) value over the three corners. The
figures come from the sign-off run ``signoff run signoff/rusty_splitter.toml``
named in section 13. The Source column says whether a figure comes from the
model, from schematics, or from the extracted layout of balun_core with the
other blocks as schematics. Offset rows hold 20 mismatch samples at each
corner, and the worst sample is given.

=============================================== =========== ======= ======= ======= ==============
Parameter                                       Limit       Min     Typ     Max     Source
=============================================== =========== ======= ======= ======= ==============
Conversion gain at 10 MHz (ac), dB              12 min      14.68   16.69   18.57   extracted core
Gain over the held pair at 10 MHz (ac), dB      3 min       4.11    4.21    4.23    extracted core
-3 dB bandwidth (ac), MHz                       100 min     132.9   148.8   161.7   extracted core
Phase of OUTP against OUTN, 50 MHz (ac), deg    175 to 185  181.13  181.59  181.94  extracted core
Phase margin of the tail loop (loop), deg       45 min      74.6    74.6    77.0    extracted core
Settling after the supply ramp (startup), us    1 max       0.456   0.456   0.572   extracted core
Offset after calibration (cal), mV              25 max      5.98    7.69    7.81    extracted core
Offset before calibration (cal), mV             reported    40.2    42.1    44.0    extracted core
Calibration time (cal), us                      2 max       1.576   1.576   1.577   extracted core
Whole circuit, 10 MHz tone (system), dB         12 min      14.67   16.68   18.56   extracted core
Supply power after calibration (system), mW     2 max at tt         1.40            extracted core
Input noise at 1 MHz (noise, stretch), nV/rtHz  8 max       27.7    30.1    32.6    extracted core
Model against transistors at 10 MHz (model), dB 0.5 max     0.0024  0.0026  0.0066  model
HD3, 200 mVpp at 10 MHz (model, stretch), dBc   -50 max     -60.0   -59.1   -57.5   model
Logic bench failures (logic)                    0 max               0               model and RTL
Unknown outputs after reset (reset)             0 max               0               RTL
Routing violations (flow)                       0 max               0               OpenROAD flow
Setup slack at slow and fast (flow), ns         0 min               76.98           OpenROAD flow
Hold slack at slow and fast (flow), ns          0 min               0.171           OpenROAD flow
=============================================== =========== ======= ======= ======= ==============

Min and max are the least and greatest of the three corners, and Typ is tt,
except for the offset rows, where each column is the worst of 20 samples at
one corner (ff_hot, tt and ss_cold from left to right), and the model
agreement, which is the magnitude of the difference at each corner. The
power row holds at tt only, as the specification states. The logic and flow
rows have no corner of the analog kind: the logic bench runs around the
model, and the flow times sar_cal at its own slow and fast libraries.

The offset after calibration holds at the supply and temperature at which
the calibration ran. Section 7 gives its drift when either moves with the
code held.

The project's own rows, from the same run, are given below.

=============================================== =========== ======= ======= ======= ==============
Parameter                                       Limit       tt      ss_cold ff_hot  Source
=============================================== =========== ======= ======= ======= ==============
Comparator offset, mean - 3 sigma and mean +    -3.5 to 3.5 2.45    2.16    -3.07   schematic
3 sigma of 20 samples, the larger (comparator),
mV
Comparator input at each strobe against the     1 max       0.16    0.42    0.09    extracted core
settled value, worst of 20 samples (cal), mV
Least headroom of the main tail, SRC follower   0 min       56.8    68.7    38.2    extracted core
and feedback pair and tail (ac), mV
rdac6 steps at or below zero (dac)              0 max       0       0       0       schematic
rdac6 largest DNL (dac), LSB                    0.5 max     1.9e-5  1.8e-5  2.7e-4  schematic
Output offset per code, fitted (model), mV      -20.5 to    -6.40   -8.10   -4.92   extracted core
                                                -2.94
Supply rejection at 1 MHz, input-referred       40 min      45.6    56.9    46.0    extracted core
(supply), dB
Offset with VDD moved, code held, worst end     25 max      6.15    8.46    4.75    extracted core
(cal_supply), mV
Macro current with IBIAS at zero (idle), uA     5 max       0.048   0.54    0.027   extracted core
HD3, 200 mVpp at 10 MHz (tone), dBc             -50 max     -64.6   -66.0   -62.5   extracted core
HD2, 200 mVpp at 10 MHz (tone, stretch), dBc    -50 max     -37.3   -37.8   -36.4   extracted core
=============================================== =========== ======= ======= ======= ==============

The trim step must be negative for the keep rule of sar_cal. At most
20.5 mV keeps one step, the comparator's 3.5 mV and 1 mV of settling inside
the 25 mV offset limit, and at least 2.94 mV lets the 63 steps span the
92.5 mV worst offset before calibration either way.

The bandwidth on the extracted core is 148.8, 132.9 and 161.7 MHz at tt,
ss_cold and ff_hot, against 163.5, 144.9 and 180.0 MHz for the same ac
bench on the schematic (``signoff sim signoff/rusty_splitter.toml ac
--schematic`` at commit 393ee45). Extraction therefore costs 9.0,
8.2 and 10.2 % of the bandwidth, most of it in the FBO to FBI wiring and on
the outputs.

5 Calibration
=============

5.1 Sequence
------------

sar_cal waits for a rising edge of cal_en, which it synchronises in two
flip-flops. One start cycle loads the reset code 100000 and the first trial.
Each of the six bits then takes two clock periods: the trial code is applied
on one edge, comp_clk rises on the next, and on the edge after that the
decision is read, comp_clk falls, the bit is kept when DECISION is high and
the next trial is applied. The filter therefore has one full period to
settle on each trial code before the strobe. CAL_DONE rises with the last
decision, 16 clock edges after cal_en rises, and CAL_SAT rises with it when
the final code is 0 or 63. A new rise of cal_en restarts the search from any
state, and rst_n returns every output to its reset value at once.

While CAL_DONE is low, switches bypass the resistors of the two filters of
balun_core, so the trials and the start-up see the core at full speed. When
CAL_DONE rises, the VBP filter closes at once. The bypass of the RP filter
opens 137 to 258 ns later through a slow gate drive, because sar_cal sets
the final code on the same edge that raises done and RP must first settle
to it. The charge that the switch leaves on the filter is taken back by a
dummy device, and the output moves by less than 0.3 mV. The offset after
calibration is read 500 to 600 ns after CAL_DONE, with the filters closed.

The calibration transient below was taken from the cal bench of the sign-off
run at tt. The upper trace is the output offset and the filtered offset that
the comparator sees.

.. image:: plots/calibration_transient.png

5.2 Timing
----------

The timing of a calibration with the 10 MHz clock is given below.

====================================================== ================ ==============
Parameter                                              Value            Source
====================================================== ================ ==============
CAL_EN rise to CAL_DONE (cal bench, three corners)     1.58 us          extracted core
Limit of the specification                             2 us
CAL_DONE rise to the RP filter switch opening          137 to 258 ns    schematic
Least delay from a valid supply and IBIAS to CAL_EN    1 us             startup bench
Settling of bias and feedback node after supply ramp   0.46 to 0.57 us  extracted core
====================================================== ================ ==============

The core and its bias must be settled before the MSB is decided, because a
wrong MSB cannot be undone by the later bits. CAL_EN must therefore rise at
least 1 us after VDD is within its range and IBIAS flows. The startup bench
ramps the supply in 10 ns, brings IBIAS 200 ns later and raises CAL_EN 1 us
after that. The calibration in that run ends at the same codes as from a
settled start (31, 32 and 30 at tt, ss_cold and ff_hot), with 3.8, 4.4 and
1.2 mV of offset.

The same holds after any interruption of IBIAS or VDD: CAL_EN must fall and
rise again at least 1 us after IBIAS flows once more, and the output is not
used before that calibration ends. While CAL_DONE is high the RP and VBP
filters are closed, and an interruption leaves them at a wrong level. If
IBIAS returns with CAL_DONE still high, the offset stays far outside its
limit until the filters recover. A new rise of CAL_EN restarts the search
and drops CAL_DONE (section 5.1), so the bypass switches short the filters
again while the core is trimmed. No bench of the project interrupts IBIAS or
VDD; the startup bench covers the first power-up alone.

5.3 Offset before and after calibration
---------------------------------------

The plot below gives the output offset of each of the 20 mismatch samples
before and after calibration at the three corners (cal bench of the sign-off
run). The dotted line is the 25 mV limit. The 60 samples end on codes 20 to
38.

.. image:: plots/offset_samples.png

6 Frequency response and loop
=============================

The conversion gain against frequency at the three corners is shown below,
rerun from the ac decks of the sign-off run on the extracted core. The dotted
line is the 12 dB limit.

.. image:: plots/gain_frequency.png

The return ratio T of the common-mode loop at tt, broken between FBO and FBI
by Tian's double injection (loop deck of the same run), is shown below. T is
2.25 at low frequency and crosses unity near 140 MHz.

.. image:: plots/loop_gain_phase.png

7 Output common mode, supply and temperature
============================================

The output common mode sits near VDD - 0.35 V, the drop of the load
resistors at the pair's current, and it moves with VDD. It is 1.45 V at tt,
1.33 V at ss_cold and 1.57 V at ff_hot on the extracted core (ac bench). The
supply power after calibration is 1.40 mW at tt (system bench). The figure is
the macro's own VDD. sar_cal and the kit buffers that drive the code run
from a separate logic supply in that bench and are not included. Powered up
with IBIAS at zero, the macro draws 0.03 to 0.54 uA (idle bench, read 1.5 to
2 s after the supply ramp). The figure holds only for that case: when IBIAS
is removed from a running macro, VBN and VBP discharge by leakage alone, and
the current falls only slowly.

The supply reaches the output mostly through the feedback output. The tail
reference holds it at the reference midpoint, and the replica of the two
level shifts cancels the supply terms of the SRC follower. The supply
rejection at 1 MHz, referred to the input, is 45.6, 56.9 and 46.0 dB at tt,
ss_cold and ff_hot (supply bench).

The offset after calibration drifts as follows when the supply or the
temperature moves with the code held. The operating-point figures come from
the drift bench (``signoff sim signoff/rusty_splitter.toml drift`` at
commit 393ee45, extracted core), which holds every filter settled.
The cal_supply figures come from the transient of the sign-off run, read
110 to 160 ns after each supply step.

=============================================== ========== ========== ==========
Figure                                          tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
Offset at the trimmed code, mV                  3.06       3.27       0.09
Offset with VDD at 1.71 V (drift), mV           5.20                  4.97
Offset with VDD at 1.89 V (drift), mV           1.13       -1.76
Offset with VDD moved (cal_supply, worst), mV   6.15       8.46       4.75
Offset at -40 C, trimmed at the corner, mV      6.52                  9.61
Offset at 105 C, trimmed at the corner, mV      0.34       0.75
=============================================== ========== ========== ==========

At tt the offset moves by -0.023 mV per mV of VDD, against -0.78 mV per mV
in the first release, and by +3.5 mV at -40 C and -2.7 mV at 105 C after a
trim at 27 C, against -20 and +34 mV. A system that must hold the offset
within a few millivolts over temperature should still calibrate at its
working temperature.

8 Noise and distortion
======================

8.1 Noise
---------

The input-referred noise at 1 MHz is an estimate from .noise of the core at
its trimmed operating point with the comparator clock stopped and CAL_DONE
high, because ngspice has no periodic noise analysis. The 50 ohm source is
noiseless in that bench, so the figure is the macro's own. It is
30.1 nV/rtHz at tt, 27.7 at ss_cold and 32.6 at ff_hot, against the
specification's stretch limit of 8 nV/rtHz (44.0, 42.1 and 46.5 in the first
release). The five largest contributors at tt are given below (noise bench
of the sign-off run).

==== ============================================== ======== ============ ========
Rank Device                                         Share    Input-       Flicker
                                                    of power referred     share
                                                             (nV/rtHz)
==== ============================================== ======== ============ ========
1    bias_mirror reference diode (gate IBIAS)       43.2 %   19.8         73 %
2    feedback pair, RP side (fb_amp M4)             8.1 %    8.6          75 %
3    feedback pair, FS side (fb_amp M3)             7.9 %    8.5          75 %
4    bias_mirror RVBN, IBIAS to VBN                 6.6 %    7.7          0
5    main pair IN device (main_pair M1)             5.0 %    6.7          48 %
==== ============================================== ======== ============ ========

The bench current's reference sets VBN, and the main tail turns its noise
into a differential input through the tail loop. The filter on RP that
quiets the DAC and the replica chain also removes the replica's share of
that bias noise, which used to cancel it. The attempts made against the
stretch row and what sets the noise are given in the design note
core-noise-attempts.

The output noise integrated from 1 kHz to 100 MHz is 1.15, 1.25 and
1.04 mV rms at tt, ss_cold and ff_hot, so a 1 Vpp differential output has
an SNR of 49.7, 49.0 and 50.7 dB over that band (noise bench).

8.2 Distortion
--------------

HD2 and HD3 of a 10 MHz tone through 50 ohm, sized for 200 mVpp
differential output, are taken on the extracted core from an FFT of 20
whole periods after settling (tone bench). The table gives them at the three
corners of the sign-off run.

=============================================== ========== ========== ==========
Figure                                          tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
HD2 at 200 mVpp, dBc                            -37.3      -37.8      -36.4
HD3 at 200 mVpp, dBc                            -64.6      -66.0      -62.5
=============================================== ========== ========== ==========

The table below gives the same figures at tt for larger outputs (``make
tone-levels``, extracted core, commit 3496804).

=============================================== ========== ========== ==========
Output level                                    200 mVpp   400 mVpp   800 mVpp
=============================================== ========== ========== ==========
Output amplitude reached, mVpp                  199.6      396.9      773.8
HD2, dBc                                        -37.3      -31.4      -26.0
HD3, dBc                                        -64.6      -52.3      -39.1
=============================================== ========== ========== ==========

The gain falls by 1 dB at 1159 mVpp at the output (190 mVpp at the source),
the output-referred 1 dB compression point. HD2 comes from tail sensing. The
pair's square-law term appears on SRC at twice the signal frequency, and the
loop returns it to FBI as a differential input, so HD2 sits 17 dB or more
above that of the pair with its second gate held. The design note core-hd2
gives the mechanism and the choices tried. HD2 stays above the
specification's -50 dBc stretch figure, and HD3 meets it with 12 dB to
spare at 200 mVpp.

9 Behavioural model
===================

model/rusty_splitter.va is a Verilog-A model for OpenVAF with the same
analog pins as the macro (VDD, VSS, IN, OUTP, OUTN, D5 to D0). The main pair
is a transconductor whose tanh compression is set by its overdrive. Its two
devices differ (the IN device has eight times the gate area of the FBI
device), so SRC is modelled as the transconductance-weighted mean of the two
gates, and the feedback amplifier drives FBI from it with the loop gain T.
SRC and FBO give T two poles close together, which are written as one pole
pair, and the followers give it a third. Each output is the core's output
resistance and capacitance, and carries a series resistor and capacitor that
stand for cal_filter and the comparator's input inside the macro, so the
user hangs only the sampler on OUTP and OUTN. The gate charge of the IN
device reaches OUTN directly, and the output offset is linear in the code.
A second module, cal_comparator, stands for the filter's pole and the
comparator's decision, senses OUTP and OUTN without drawing current, and
leaves the latching to the testbench. Its tau must be r_sense c_sense.

With vIN and vFBI taken from their bias levels and s = j 2 pi f, the model
solves the equations below. For a symmetric pair (ratio = 1) the pair sees
(1+2T)/(1+T) times the input.

::

   vSRC   = (ratio vIN + vFBI) / (1 + ratio)
   vFBI   = -t0 (1 + ratio) vSRC / ((1 + s/(wl q_loop) + (s/wl)^2) (1 + s/wl2))
   T      = t0 / ((1 + s/(wl q_loop) + (s/wl)^2) (1 + s/wl2))
   vIN - vFBI = vIN (1 + ratio T/(1+T))
   id     = (gm_rl/rl) vov tanh((vIN - vFBI)/vov) - c_feed dvIN/dt + offset/rl
   offset = offset0 + offset_step code

Here wl = 2 pi f_loop and wl2 = 2 pi f_loop2. Half of id leaves OUTN and half
enters OUTP, and each output also carries rl to vocm, cout to VSS, and
r_sense in series with c_sense to VSS.

The model bench fits the parameters at each corner from simulations of the
extracted core, rdac6, bias_mirror, cal_filter and strongarm made in the
same run, simulates the model with them, and compares its conversion gain at
10 MHz with the transistors. rl comes from currents injected into the held
pair's outputs. gm_rl, cout and c_feed come from the held pair's response
with the filter and comparator load, t0, f_loop, q_loop and f_loop2 from the
return ratio at the FBO to FBI join, and ratio from the boost that the loop
gives over the held pair at 1 MHz. r_sense and c_sense come from that load
driven alone, with the sampler's admittance taken out, below 50 MHz. vov
comes from a DC sweep of the held pair, and offset0 and offset_step from
operating points at five codes. The core is characterised at the code that
nulls its output, found by a search that follows the direction in which the
code moves the output, so a circuit slip that reverses the trim still leaves
every fit defined. The model is then simulated with the 250 fF sampler alone
on each output. The fitted parameters are given below, and the model's
defaults are the tt column.

=============================================== ========== ========== ========== =========
Parameter                                       tt         ss_cold    ff_hot     Unit
=============================================== ========== ========== ========== =========
gm_rl, gain with the second gate held           4.473      5.632      3.528      V/V
rl, output resistance a side                    2719       2969       2452       ohm
cout, core capacitance a side                   37.6       39.5       36.5       fF
c_feed, gate charge of the IN device into OUTN  288.7      310.5      269.7      fF
ratio, gm of the IN device over the FBI device  0.900      0.908      0.887
t0, loop gain at low frequency                  2.252      2.245      2.155
f_loop, natural frequency of the pole pair      125.5      122.3      131.8      MHz
q_loop, quality factor of the pole pair         0.509      0.508      0.502
f_loop2, real pole of the loop gain             930        990        836        MHz
vov, pair overdrive                             195.3      166.9      222.5      mV
vocm, output common mode                        1.450      1.327      1.575      V
offset0, output offset at code 0                207.1      270.8      151.5      mV
offset_step, output offset per code             -6.40      -8.10      -4.92      mV
idd, supply current                             737        680        805        uA
r_sense, cal_filter resistor a side             13.67      14.89      12.40      kOhm
c_sense, cal_filter and comparator input a side 706.5      783.8      634.0      fF
=============================================== ========== ========== ========== =========

The model and the transistors compare as follows at each corner.

=============================================== ========== ========== ==========
Figure                                          tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
Conversion gain at 10 MHz, transistors, dB      16.693     18.573     14.676
Conversion gain at 10 MHz, model, dB            16.695     18.579     14.674
Gain error, dB (limit 0.5)                      0.003      0.007      0.002
-3 dB bandwidth, transistors, MHz               149.2      133.3      162.0
-3 dB bandwidth, model, MHz                     148.0      136.1      157.2
Boost, transistors / model, dB                  4.207      4.232      4.112
                                                / 4.208    / 4.233    / 4.113
HD3 at 200 mVpp and 10 MHz, model, dBc          -59.1      -60.0      -57.5
Worst error of the loop fit below crossover, %  0.74       0.60       1.01
Worst error of the held-pair fit, %             0.80       0.82       0.75
Worst error of the sense-load fit, %            0.39       0.52       0.27
Worst residual of the linear offset fit, mV     5.9        8.7        3.9
=============================================== ========== ========== ==========

The transistors' output offset against code is not exactly linear, and the
model's straight line, fitted at five codes from 0 to 63, is up to 8.7 mV
off it at one of them. The model's input draws no current and the 50 ohm
source sees no input capacitance. The bandwidths in the table come from the
model bench's own transistor and model runs. The ac bench, with its own
deck, gives 148.8 MHz at tt.

10 Logic
========

The logic bench runs sar_cal in ngspice's d_cosim (Icarus) around the model.
The model's comparator is latched by a flip-flop on the rising edge of
COMP_CLK, so a search that strobes too early, too often or never gives a
wrong code. The cases and their results are given below.

================== ========= ============= ============= ======== ========================
Case               offset0   Expected code Obtained code COMP_CLK CAL_DONE after CAL_EN
                   (mV)      and CAL_SAT   and CAL_SAT   pulses
================== ========= ============= ============= ======== ========================
code_2             32.25     2, 0          2, 0          6        1.550 us
code_19            251.55    19, 0         19, 0         6        1.550 us
code_31            406.35    31, 0         31, 0         6        1.550 us
code_32            419.25    32, 0         32, 0         6        1.550 us
code_45            586.95    45, 0         45, 0         6        1.550 us
code_61            793.35    61, 0         61, 0         6        1.550 us
below_window       -58.05    0, 1          0, 1          6        1.550 us
above_window       870.75    63, 1         63, 1         6        1.550 us
restart            483.75    37, 0         37, 0         6        1.570 us from the second rise
reset_in_search    303.15    23, 0         23, 0         6        1.550 us from the new rise
reset_enable_held  161.25    12, 0         12, 0         6        1.520 us from reset release
enable_at_power_up 651.45    50, 0         50, 0         6        1.550 us from reset release
================== ========= ============= ============= ======== ========================

Each case runs the model with an offset step of -12.9 mV and the offset
given, placed half a step from a code edge. In every search each COMP_CLK
rise comes a clock period or more after the last code change. With CAL_EN
held high through reset, sar_cal sees a rise once its synchroniser fills
after the release, and searches. The bench printed failures = 0. The Icarus
reset test, which drives the inputs unknown before reset and counts unknown
output bits while reset is held and for several clocks after, printed
unknowns = 0 (8 of the 9 output bits were unknown before reset).

sar_cal was taken through the stock OpenROAD flow on sky130hd with a slow
(ss, -40 C, 1.60 V) and a fast (ff, 100 C, 1.95 V) library, the 10 MHz clock
and a 5 % derate. The results are given below.

=============================================== =============== ===========================
Figure                                          Value           Where
=============================================== =============== ===========================
Routing and antenna violations, KLayout markers 0
Worst setup slack                               76.98 ns        slow corner
Worst hold slack                                0.171 ns        fast corner
Cells, of which flip-flops                      88, 21
Area of the placed cells                        1119 um2        in a 60 um by 60 um die
=============================================== =============== ===========================

The setup slack is large because the clock is 10 MHz. The tightest hold
path is the synchroniser of cal_en, which the flow repaired with a margin of
0.1 ns.

11 Unmet figures
================

The table below lists what the sign-off run leaves unmet. signoff/pending
holds the same list with its reasons.

================================== ===========================================================
Row                                Figure
================================== ===========================================================
Input noise at 1 MHz (stretch)     27.7 to 32.6 nV/rtHz against 8, from .noise (section 8.1)
HD2 at 200 mVpp (own, stretch)     -36.4 to -37.8 dBc against -50, on transistors (section 8.2)
================================== ===========================================================

Every binding row of the specification and every binding row of the
project's own is met at every corner it lists.

12 Layout
=========

balun_core (main_pair, fb_replica and fb_amp) is drawn by a Magic script
with the kit's device generators and kit cells for its three inverters. The
main pair's row places the replica follower M7 on its own diffusion at the
centre, with M2 and then M1 mirrored on each side and two VSS dummy fingers
at each end, so the centroids of M1, M2 and M7 coincide. The tail units lie
in one array with the replica's sink units inside it, each follower has its
own n-well, the feedback pair is ABBA ABBA, MR sits between the two tail
copies in a common-centroid pair of rows, and the resistor groups are
interleaved with dummies inside guard rings. The filter resistors lie in two
bands, the VBP filter's over an n-well on VDD, and the MIM capacitors sit
over devices. The core covers 16196 um2 (128.0 um by 126.6 um) and its
extracted wiring adds 1543 fF, of which FBI carries 7.6 fF. The separate
sign-off of the drawn core (DRC in KLayout and Magic, LVS, extraction and
the core_gain row, 17.20, 19.22 and 15.06 dB at tt, ss_cold and ff_hot)
passes. bias_mirror, rdac6, cal_filter and strongarm are not drawn yet.

.. image:: plots/balun_core_layout.png

13 Runs
=======

Every figure of this datasheet comes from the runs below, made with
signoff 1.6c.

=============================================== =========== ========== ==================================
Run                                             Commit      Date       Last line
=============================================== =========== ========== ==================================
``signoff run signoff/rusty_splitter.toml``     91bab70     2026-12-25 SIGNOFF PASS rusty_splitter
``signoff run signoff/balun_core.toml``         91bab70     2026-12-25 SIGNOFF PASS balun_core
``signoff sim ... ac --schematic``, ``drift``   393ee45     2026-12-24 printed figures
``make tone-levels``                            3496804     2026-12-24 printed table
``make plots`` on a sign-off run                393ee45     2026-12-24 the four plots of this datasheet
=============================================== =========== ========== ==================================

The figures were read from each run's printed log and its spec/values.csv.
The plots of sections 5 and 6 rerun the ac and loop decks of the sign-off
run of commit 393ee45 with their curves written out, and read its cal
waveform and values. balun_core, and everything that the make tone-levels
run simulates, is the same at the three commits. Between commits 393ee45
and 91bab70 only the model and its bench changed among the circuits,
layout script and sign-off benches, and the sign-off runs of the two
commits give the same figures, at the precision of this datasheet, on every
row that does not come from the model.
