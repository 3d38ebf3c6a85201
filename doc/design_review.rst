========================================
rusty-splitter design review
========================================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was changed for it. The table gives the case, its severity, the
fix taken in the design, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the DAC on the feedback pair's gate, the null followed the PMOS
       follower's VSG against the main pair's VGS, and the supply and
       resistor term. At ss_cold and ff_hot it fell 75 to 165 mV outside a
       120 mV window, so the SAR pinned at 0 or 63 with CAL_DONE high.
     - serious
     - The DAC drives the feedback pair through a replica chain (an NMOS
       follower at the main pair's current density, then a copy of the SRC
       follower). The feedback tail is referenced to a res_high_po copy of
       RF over a diode, which removes the resistor term. sar_cal raises
       CAL_SAT on a final code of 0 or 63.
     - ac and cal print the trim code at every corner and sample (codes 22
       to 36 over 60 samples); the offset row; CAL_SAT in the RTL testbench
   * - R2
     - The offset budget was spent exactly: at ss_cold one step was 18.5 to
       22.5 mV and an 8 um2 comparator pair alone 5.3 mV at 3 sigma, 26 to
       30 mV against 25.
     - serious
     - 140 mV window after a replica gain near 0.8, so the step is about
       16.5 mV at ss_cold. Comparator input pair of 64 um2 a device.
     - offset row, 20 samples at three corners; the comparator offset row
       (3 sigma at most 3.5 mV, 20 samples at three corners)
   * - R3
     - The operating-point table used thresholds the kit does not have. The
       follower's PMOS source had 0.05 to 0.18 V at 1.71 V and -40 C, and
       the cascoded main tail 115 to 160 mV a device.
     - serious
     - Levels recomputed from the kit. Followers at 40 uA in weak inversion
       (80/0.5), main tail devices at 60 to 93 mV of saturation voltage, a
       low-voltage cascode bias that holds the lower device near 0.13 V.
     - ac prints the headroom of the main tail, the follower source and the
       feedback pair and tail at three corners; the headroom row (at least
       0 mV)
   * - R4
     - A 20 ns filter became 23 to 25 ns at ss_cold and settled only to
       0.22 to 0.35 LSB in 100 ns.
     - moderate
     - Filter of 13.7 kOhm and 0.58 pF a side: 14.4 ns at tt and 17.0 ns
       at ss_cold with the core's output resistance.
     - cal prints the comparator input at each clock edge against the
       settled output (settle_error_mv) at every corner and sample; the
       decision settling row (at most 1 mV)
   * - R5
     - With CAL_EN raised with the supply, the MSB could be decided before
       the bias had settled, and a wrong MSB cannot be undone.
     - moderate
     - The least delay from a valid supply and bench current to CAL_EN is
       1 us. The startup bench ramps the supply, brings the bench current
       200 ns late and raises CAL_EN 1 us after it.
     - startup row at three corners (settling and offset after calibration)
   * - R6
     - With three or four planted faults aimed at the sampled offset row, CI
       took about 42 minutes on 8 cores.
     - moderate
     - A cal run starts from the operating point at the reset code and stops
       200 ns after done (about 13 s of CPU). The circuit fault is aimed at
       the boost row of the ac bench.
     - CI wall time and run count of each closing run
   * - R7
     - Wide weak-inversion followers bring the SRC and follower poles down,
       so the 70 degree margin could not be assumed.
     - moderate
     - Margin budgeted at 60 degrees and measured.
     - stability row (loop bench, Tian's double injection) at three corners

2 Findings of the second review
===============================

A second reading of the plan and the specification found the case below. It
held for the plan, because the plan never said that the offset figures are
magnitudes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A signed offset V(OUTP) - V(OUTN) meets a row that has only an upper
       bound however negative it is. At ss_cold a logic slip one code too far
       gives about -39.5 mV against 25 mV, and every sample would pass. A
       model 2 dB low would pass the 0.5 dB agreement row in the same way.
     - serious
     - cal.offset_mv and cal.offset_before_mv are magnitudes, taken in each
       run before any worst case is picked. model.gain_error_db is the
       magnitude of the gain difference, taken in each run in the same way.
     - tests/test_measure.py feeds a -39.5 mV offset and expects 39.5, and
       tests/test_model_fit.py gives the same gain error with the model
       above and below the transistors

3 Findings on the drawn core
============================

The plan for the drawn core, the model, the logic and the flow was reviewed
against the project as built, by reading, hand calculation and short
operating points. Each finding below was shown with a failing case. D5
belongs to the logic bench around the model and is entered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every res_high_po instance carries one contact head (345.8 ohm um
       over its width) besides its body, and LVS merges series pieces, so a
       load drawn as two units would match a one-piece schematic while
       being 14 % higher (RL 3179 ohm against 2800 at tt). The ss_cold
       bandwidth and trim step would move by as much, unseen.
     - serious
     - Every resistor of the core is drawn in the schematic as the two
       series units that the layout uses, with the unit shortened to hold
       the value: RL as two 1.41 x 4.87 um units, RF, RD and the five tail
       reference copies of RF as two 1.41 x 16.12 um units each.
     - ``signoff run signoff/balun_core.toml`` (signoff 1.6c,
       2026-12-24, commit 318366d): LVS matches 35 devices and 11 ports, and
       core_gain on the extraction is 18.12, 20.10 and 16.04 dB at tt,
       ss_cold and ff_hot.
   * - D2
     - benches/ac.sp read six device probes inside the core. Devices are
       renumbered in the extraction, so every ac run, and with it the gain,
       boost, bandwidth, phase and headroom rows, would have been void once
       the core had a layout.
     - serious
     - Each headroom figure comes from a bench copy of the device whose
       terminals follow the core's node voltages. No row reads a probe of a
       device inside the core, and the nets that a figure probes (SRC,
       TAIL, FS, FT, FBB, RP, VBF) are labelled in the layout.
     - ``signoff run signoff/rusty_splitter.toml`` (signoff 1.6c,
       2026-12-24, commit 318366d) on the extracted core against ``signoff
       sim signoff/rusty_splitter.toml ac --schematic`` of the same commit:
       at tt the six headroom figures differ by at most 0.26 mV (least
       headroom 56.70 mV in both).
   * - D3
     - The boost fault patched fb_amp.sch alone. Once every bench simulates
       the extraction drawn by layout/balun_core.tcl, the patch no longer
       reaches the simulation and the fault is not caught.
     - serious
     - The fault patches the feedback load in the schematic and in the
       layout script together, a slip carried from one into the other.
     - ``signoff run signoff/rusty_splitter.toml`` (signoff 1.6c,
       2026-12-24, commit 318366d): the fault short_feedback_load is caught
       by the boost row, 0.0008 to 0.0032 dB against at least 3.
   * - D4
     - A row of the analog configuration whose bench holds a listed cell
       with no layout fails. Listing bias_mirror beside balun_core would
       fail core_gain at every corner.
     - moderate
     - signoff/balun_core.toml lists balun_core alone, and the core bench
       includes the bias_mirror netlist itself.
     - ``signoff run signoff/balun_core.toml`` (signoff 1.6c,
       2026-12-24, commit 318366d): SIGNOFF PASS, core_gain met at the three
       corners with bias_mirror included by the bench.
   * - D5
     - A logic bench around a model with a continuous-time comparator
       cannot fail on COMP_CLK. sar_cal reads the decision at its own clock
       edge whatever COMP_CLK did, so a slip that never raises COMP_CLK, or
       raises it with the trial code, still lands every code, while on
       transistors the StrongARM never fires or decides on an unsettled
       output. d_cosim also starts Icarus once in an ngspice process, so
       the cases cannot be stepped with alterparam and reset.
     - moderate
     - The bench latches the model comparator in a flip-flop on the rising
       edge of COMP_CLK and runs each case in its own ngspice process. It
       counts six COMP_CLK pulses in each search and checks that each rises
       a clock or more after the last code change.
     - logic bench, all cases: ``signoff run
       signoff/rusty_splitter.toml`` (signoff 1.6c, 2026-12-24, commit
       914d7d8) gives all 12 codes and flags with failures 0, and the logic
       fault comp_clk_with_code is caught by the logic_bench row in the
       same run (failures 75 in a patched copy run with ``signoff sim``).
   * - D6
     - With the sampler alone on its outputs, the model gained 0.52 and
       0.66 dB over the transistors at tt and ss_cold, lacking
       cal_filter's load.
     - moderate
     - Fitted r_sense and c_sense on each output.
     - Sign-off run, commit 91bab70: 0.003 to 0.007 dB.
   * - D7
     - IBIAS restored with CAL_DONE high left the closed filters wrong and
       the offset far outside its limit; the idle current holds only from
       power-up.
     - moderate
     - Datasheet sections 1, 5.2 and 7 say so.
     - No bench; documents only.

4 Findings on the second release
================================

The plan for a quiet, supply-stable feedback path was reviewed against the
project as built, by hand calculation and short operating-point and .ac runs
from copies of the sign-off decks. The findings below belong to this step;
T3, T4, T5, T7 and T8 belong to the gain step and the tracking of a later
step and are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A tail reference with the slope 1/RF but a VGS intercept (RF
       copies into a diode) puts FBO near VGS, 0.64 V at tt. VDAC then
       moved FB only between 0.27 and 0.84 V, the search ended at code 63
       with 622 to 773 mV of offset, and a re-centred version gained 0 to
       6 dB of supply rejection, not 20.
     - serious
     - One copy of RF runs from VDD to X, which an amplifier holds at the
       midpoint of VREFH and VREFL, and the tail is two copies of the
       device that sinks it, so FBO rests at X whatever the supply. The
       replica's supply terms reach RP at 1 MHz through 0.2 pF, and the
       SRC follower's bias is filtered against VDD.
     - ``signoff run signoff/rusty_splitter.toml`` (signoff 1.6c,
       2026-12-24, commit 393ee45): psrr 45.6, 56.9 and 46.0 dB at tt,
       ss_cold and ff_hot; trim codes 30 to 32 at the corners and 20 to
       38 over 60 samples; ``make crossings`` codes 30 to 32 at every
       crossing (doc/crossings.rst, which keeps three psrr misses with
       their reason)
   * - T2
     - FBI is driven through RF. At slow and hot on the extracted core,
       20, 30, 60 and 100 fF added on FBI took the bandwidth from 103.2 to
       99.9, 98.3, 93.5 and 87.6 MHz, and a larger FBI-side device 64/1
       gave 78.6 MHz.
     - serious
     - Only the IN-side device grows (72/1.78 against 32/0.5); FBI's
       device, its wiring and the join carry 7.6 fF from the extraction
       and 3.25 fF from the top-level wire estimate, against 15 fF.
     - the same run: bandwidth 148.8, 132.9 and 161.7 MHz; ``make
       crossings``: 109 MHz at slow_hot and at typical_hot_high_passives,
       the least of the eight crossings; FBI's capacitance read from
       build/extracted/balun_core.spice
   * - T6
     - The noise budget did not close: four times the IN device's area
       left 8.4 nV/rtHz from it, rdac6 gave 9.8 nV/rtHz, and a VDAC
       filter that cuts 1 MHz (0.8 us) conflicts with the 100 ns trials.
     - moderate
     - Eight times the area on the IN device; a 13 us filter on RP whose
       resistor a kit pfet bypasses until 137 to 258 ns after CAL_DONE,
       with a dummy that takes back its charge; the offset is read 500 to
       600 ns after CAL_DONE, with the filters closed.
     - the same run: offset after calibration at most 7.8 mV over 60
       samples, read after the switch opens; noise 30.1, 27.7 and
       32.6 nV/rtHz (stretch, unmet, with its attempts in the design note
       core-noise-attempts)
   * - T9
     - Moving VDD by 5 % either way takes ss_cold to 1.62 V and ff_hot to
       1.985 V, outside the specified range, where the follower's source
       had 121 mV at ss_cold.
     - moderate
     - The supply moves only within 1.71 to 1.89 V: to both ends at tt, up
       at ss_cold and down at ff_hot (cal_supply bench).
     - the same run: offset_supply 6.15, 8.46 and 4.75 mV at tt, ss_cold
       and ff_hot; the drift bench (``signoff sim`` at the same commit)
       gives -0.023 mV per mV of VDD at tt against -0.78 before
