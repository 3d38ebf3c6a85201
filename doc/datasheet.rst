============================================
rusty-splitter active balun with offset trim
============================================

1 Description
=============

rusty-splitter is an SKY130 analog hard macro that turns a single-ended
sensor or line signal into the differential drive of a high-speed ADC
sampler. It gives 15.7 dB or more of conversion gain with a -3 dB bandwidth
of 118 MHz or more over the corners, and calibrates its output offset at
every start-up.

The signal path is a resistor-loaded NMOS pair (main_pair) with a cascoded
tail. IN drives one gate. A feedback amplifier (fb_amp) senses the pair's
coupled-source node SRC through a PMOS source follower, inverts and amplifies
it in a resistor-loaded NMOS pair, and drives the other gate, so the common
mode at the tail is held by feedback. With loop gain T the differential input
grows by (1+2T)/(1+T) and the common mode falls by 1/(1+T), as in "An Active
Balun for High-CMRR IC Design" (Centurelli et al., section II). The two
blocks form balun_core, which is drawn and extracted.

A 6-bit R-string DAC (rdac6) across the reference window VREFH to VREFL
drives the feedback pair's second input through a replica of the two level
shifts, and so moves the output offset in steps of 10.3 to 16.8 mV. The
calibration logic sar_cal reads the RC-filtered output (cal_filter) with a
StrongARM comparator (strongarm) while the input rests at its common mode,
and sets the code by successive approximation. A cascode mirror
(bias_mirror) makes every bias from one bench current.

The block diagram below shows the signal path and the calibration loop.

::

   IN (50 ohm, 1.2 V) --> main_pair ---------------------> OUTP, OUTN --> 250 fF each
                           |      ^ FBI                       |
                       SRC v      | FBO                       +--> cal_filter --> strongarm
                           fb_amp: SRC follower -> feedback pair                    |  ^ COMP_CLK
                                                   ^ second input        DECISION v  |
   VREFH, VREFL --> rdac6 -- VDAC --> NMOS replica -> PMOS replica         sar_cal --+--> CAL_DONE, CAL_SAT
                      ^                                                     |  ^
                      +------------------- D5..D0 --------------------------+  CLK, RST_N, CAL_EN
   IBIAS --> bias_mirror --> VBN, VBC, VBP to every tail and follower source

2 Pins
======

The analog macro (rusty_splitter) has the pins below. D5 to D0, COMP_CLK and
DECISION connect it to sar_cal, which is synthesised with the kit's
sky130_fd_sc_hd cells.

========== ========= ===========================================================
Pin        Direction Function
========== ========= ===========================================================
VDD        supply    1.71 to 1.89 V
VSS        supply    ground and substrate
IN         input     single-ended signal at 1.2 V common mode, through 50 ohm
OUTP       output    positive output, rises with IN, 250 fF sampler load
OUTN       output    negative output, 250 fF sampler load
IBIAS      input     20 uA bench current into the macro
VREFH      input     top of the DAC reference window, 1.27 V
VREFL      input     bottom of the DAC reference window, 1.13 V
D5 to D0   input     trim code from sar_cal, D5 the MSB
COMP_CLK   input     comparator strobe from sar_cal, rising edge decides
DECISION   output    high when the filtered OUTP was above OUTN at the strobe
========== ========= ===========================================================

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
Reference window           1.13 to 1.27 V   VREFL to VREFH
Clock of sar_cal           10 MHz           edges of 1 ns in the benches
========================== ================ ==========================================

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
Conversion gain at 10 MHz (ac), dB              12 min      15.72   17.65   19.48   extracted core
Gain over the held pair at 10 MHz (ac), dB      3 min       4.51    4.57    4.60    extracted core
-3 dB bandwidth (ac), MHz                       100 min     118.7   126.7   134.6   extracted core
Phase of OUTP against OUTN, 50 MHz (ac), deg    175 to 185  178.55  178.67  178.74  extracted core
Phase margin of the tail loop (loop), deg       45 min      101.0   102.6   106.1   extracted core
Settling after the supply ramp (startup), us    1 max       0.306   0.317   0.333   extracted core
Offset after calibration (cal), mV              25 max      10.1    12.8    17.1    extracted core
Offset before calibration (cal), mV             reported    72.1    83.3    92.5    extracted core
Calibration time (cal), us                      2 max       1.576   1.577   1.577   extracted core
Whole circuit, 10 MHz tone (system), dB         12 min      15.71   17.64   19.47   extracted core
Supply power after calibration (system), mW     2 max at tt         1.06            extracted core
Input noise at 1 MHz (noise, stretch), nV/rtHz  8 max       42.1    44.0    46.5    extracted core
Model against transistors at 10 MHz (model), dB 0.5 max     0.023   0.029   0.054   model
HD3, 200 mVpp at 10 MHz (model, stretch), dBc   -50 max     -59.5   -58.6   -57.0   model
Logic bench failures (logic)                    0 max               0               model and RTL
Unknown outputs after reset (reset)             0 max               0               RTL
Routing violations (flow)                       0 max               0               OpenROAD flow
Setup slack at slow and fast (flow), ns         0 min               76.98           OpenROAD flow
Hold slack at slow and fast (flow), ns          0 min               0.171           OpenROAD flow
=============================================== =========== ======= ======= ======= ==============

Min and max are the least and greatest of the three corners, and Typ is tt,
except for the offset rows, where each column is the worst of 20 samples at
one corner (ff_hot, tt and ss_cold from left to right), and the model
agreement, which is the magnitude of the difference at each corner (ss_cold,
tt, ff_hot). The power row holds at tt only, as the specification states.
The logic and flow rows have no corner of the analog kind: the logic bench
runs around the model, and the flow times sar_cal at its own slow and fast
libraries.

The project's own rows, from the same run, are given below.

=============================================== =========== ======= ======= ======= ==============
Parameter                                       Limit       tt      ss_cold ff_hot  Source
=============================================== =========== ======= ======= ======= ==============
Comparator offset, larger of mean +- 3 sigma    3.5 max     2.45    2.15    3.07    schematic
of 20 samples (comparator), mV
Comparator input at each strobe against the     1 max       0.20    0.63    0.08    extracted core
settled value, worst of 20 samples (cal), mV
Least headroom of the main tail, SRC follower   0 min       56.7    68.5    38.1    extracted core
and feedback pair and tail (ac), mV
rdac6 steps at or below zero (dac)              0 max       0       0       0       schematic
rdac6 largest DNL (dac), LSB                    0.5 max     1.0e-5  8.4e-6  1.3e-4  schematic
Output offset per code, fitted (model), mV      -20.5 to    -13.35  -16.82  -10.26  extracted core
                                                -2.94
=============================================== =========== ======= ======= ======= ==============

The trim step must be negative for the keep rule of sar_cal. At most
20.5 mV keeps one step, the comparator's 3.5 mV and 1 mV of settling inside
the 25 mV offset limit, and at least 2.94 mV lets the 63 steps span the
92.5 mV worst offset before calibration either way.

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
Least delay from a valid supply and IBIAS to CAL_EN    1 us             startup bench
Settling of bias and feedback node after supply ramp   0.31 to 0.33 us  extracted core
====================================================== ================ ==============

The core and its bias must be settled before the MSB is decided, because a
wrong MSB cannot be undone by the later bits. CAL_EN must therefore rise at
least 1 us after VDD is within its range and IBIAS flows. The startup bench
ramps the supply in 10 ns, brings IBIAS 200 ns later and raises CAL_EN 1 us
after that. The calibration in that run ends at the same codes as from a
settled start (29, 31 and 26 at tt, ss_cold and ff_hot), with 8.2, 7.9 and
10.8 mV of offset.

5.3 Offset before and after calibration
---------------------------------------

The plot below gives the output offset of each of the 20 mismatch samples
before and after calibration at the three corners (cal bench of the sign-off
run). The dotted line is the 25 mV limit.

.. image:: plots/offset_samples.png

6 Frequency response and loop
=============================

The conversion gain against frequency at the three corners is shown below,
rerun from the ac decks of the sign-off run on the extracted core. The dotted
line is the 12 dB limit.

.. image:: plots/gain_frequency.png

The return ratio T of the common-mode loop at tt, broken between FBO and FBI
by Tian's double injection (loop deck of the same run), is shown below.

.. image:: plots/loop_gain_phase.png

7 Output common mode and supply
===============================

The output common mode follows the load resistors and the tail current. It
is 1.45 V at tt, 1.33 V at ss_cold and 1.58 V at ff_hot on the extracted
core (ac bench). The supply power after calibration is 1.06 mW at tt (system
bench). The figure is the macro's own VDD. sar_cal and the kit buffers that
drive the code run from a separate logic supply in that bench and are not
included.

8 Noise
=======

The input-referred noise at 1 MHz is an estimate from .noise of the core at
its trimmed operating point with the comparator clock stopped, because
ngspice has no periodic noise analysis. The 50 ohm source is noiseless in
that bench, so the figure is the macro's own. It is 44.1 nV/rtHz at tt, 42.1
at ss_cold and 46.5 at ff_hot, against the specification's stretch limit of
8 nV/rtHz. Noise on FBI reaches the input with a gain near 1, and at tt the
devices of fb_amp (the tail reference, the replica follower and sink, and
the feedback tail) give 84 % of the output noise power.

9 Behavioural model
===================

model/rusty_splitter.va is a Verilog-A model for OpenVAF with the same
analog pins as the macro (VDD, VSS, IN, OUTP, OUTN, D5 to D0). The main pair
is a transconductor whose tanh compression is set by its overdrive. Its two
devices differ (the IN device has eight times the gate area of the FBI
device), so SRC is modelled as the transconductance-weighted mean of the two
gates, and the feedback amplifier drives FBI from it with the loop gain T.
SRC and FBO give T two poles close together, which are written as one pole
pair, and the followers give it a third. Each output is a resistor and a
capacitance into the user's load, the gate charge of the IN device reaches
OUTN directly, and the output offset is linear in the code. A second module,
cal_comparator, stands for cal_filter and the comparator's decision and
leaves the latching to the testbench.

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
enters OUTP, and each output also carries rl to vocm and cout to VSS.

The model bench fits the parameters at each corner from simulations of the
extracted core, rdac6, bias_mirror, cal_filter and strongarm made in the
same run, simulates the model with them, and compares its conversion gain at
10 MHz with the transistors. rl comes from currents injected into the held
pair's outputs. gm_rl, cout and c_feed come from the held pair's response
with the filter and comparator load, t0, f_loop, q_loop and f_loop2 from the
return ratio at the FBO to FBI join, and ratio from the boost that the loop
gives over the held pair at 1 MHz. vov comes from a DC sweep of the held
pair, and offset0 and offset_step from operating points at eight codes. The
fitted parameters are given below.

=============================================== ========== ========== ========== =========
Parameter                                       tt         ss_cold    ff_hot     Unit
=============================================== ========== ========== ========== =========
gm_rl, gain with the second gate held           4.795      6.002      3.807      V/V
rl, output resistance a side                    2696       2942       2434       ohm
cout, core capacitance a side                   36.9       36.5       37.5       fF
c_feed, gate charge of the IN device into OUTN                                   fF
ratio, gm of the IN device over the FBI device
t0, loop gain at low frequency                  2.164      2.226      2.006
f_loop, natural frequency of the pole pair                                       MHz
q_loop, quality factor of the pole pair
f_loop2, real pole of the loop gain                                              MHz
vov, pair overdrive                             177.5      151.7      200.3      mV
vocm, output common mode                        1.450      1.327      1.575      V
offset0, output offset at code 0                418.0      560.8      292.2      mV
offset_step, output offset per code             -13.35     -16.82     -10.26     mV
idd, supply current                             547        507        593        uA
=============================================== ========== ========== ========== =========

The model and the transistors compare as follows at each corner.

=============================================== ========== ========== ==========
Figure                                          tt         ss_cold    ff_hot
=============================================== ========== ========== ==========
Conversion gain at 10 MHz, transistors, dB      17.648     19.482     15.716
Conversion gain at 10 MHz, model, dB            17.619     19.459     15.662
Gain error, dB (limit 0.5)                      0.029      0.023      0.054
-3 dB bandwidth, transistors, MHz               127.1      119.1      135.0
-3 dB bandwidth, model, MHz                     125.2      118.1      132.5
Boost predicted by the model, dB                4.53       4.56       4.44
HD3 at 200 mVpp and 10 MHz, model, dBc          -58.6      -59.5      -57.0
Worst error of the loop fit below crossover, %  1.7        0.8        1.9
Worst residual of the linear offset fit, mV     35.7       48.6       25.3
=============================================== ========== ========== ==========

The transistors' output offset against code is not exactly linear, and the
model's straight line, fitted at eight codes from 0 to 63, is up to 49 mV
off it at one of them. The model's input draws no
current and the 50 ohm source sees no input capacitance. The bandwidths in
the table come from the model bench's own transistor and model runs. The ac
bench, with its own deck, gives 126.7 MHz at tt.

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
Input noise at 1 MHz (stretch)     42.1 to 46.5 nV/rtHz against 8, from .noise (section 8)
================================== ===========================================================

Every binding row of the specification and every row of the project's own
is met at every corner it lists.

12 Layout
=========

balun_core (main_pair and fb_amp) is drawn by a Magic script with the kit's
device generators. The main pair is common-centroid with its replica, the
tail units lie in one array, each follower has its own n-well, the feedback
pair is ABBA, and the resistor groups are interleaved with dummies inside
guard rings. The core covers 4986.5 um2 and its extracted wiring adds
459.4 fF. The separate sign-off of the drawn core (DRC in KLayout and Magic,
LVS, extraction and the core_gain row) passes. bias_mirror, rdac6,
cal_filter and strongarm are not drawn yet.

.. image:: plots/balun_core_layout.png

13 Runs
=======

Every figure of this datasheet comes from the runs below, made with
signoff 1.6c on 2026-12-24.

=============================================== =========== ===================================
Run                                             Commit      Last line
=============================================== =========== ===================================
``signoff run signoff/rusty_splitter.toml``     914d7d8     SIGNOFF PASS rusty_splitter
``signoff run signoff/balun_core.toml``         914d7d8     SIGNOFF PASS balun_core
``make plots`` on the first run                 914d7d8     the four plots of this datasheet
=============================================== =========== ===================================

The figures were read from each run's printed log and its spec/values.csv.
The plots of sections 5 and 6 rerun the ac and loop decks of the first run
with their curves written out, and read its cal waveform and values.
