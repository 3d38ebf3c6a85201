balun_core layout
=================

1 Design
--------

The core is drawn by layout/balun_core.tcl, a Magic script that places the
kit's device generators and wires them in metal1 to metal3. ``make layout``
writes build/layout/balun_core.gds, and ``make layout-plot`` draws
doc/plots/balun_core_layout.png. The cell is 64.5 um wide and 77.3 um tall.

The cell has two columns. The main column holds, from the bottom, the lower
row of the main tail, its cascode row, the main pair with the NMOS replica M7
beside it, and the RL array. The feedback column holds the feedback tail, the
feedback pair, the three followers and the RF array. Metal2 runs
horizontally, and metal3 runs vertically between the rows.

The matching groups are drawn as listed below. Every transistor has a finger
length of 0.5 um, and every dummy has its gate and both stripes on one net,
so LVS drops it and the schematic carries no dummy.

=============== ====================================== ==========================================
Group           Devices                                Pattern
=============== ====================================== ==========================================
main pair       main_pair M1, M2; fb_amp M7            ABBA of two-finger units of 8 um, one
                                                       dummy finger at each end tied to SRC;
                                                       M7 (one finger of 10.67 um) in a ring of
                                                       its own beside the pair, dummies on both
                                                       sides
main tail       main_pair M3, M4; fb_amp M8, M9        fingers of 10.42 um; lower row M4, M9, M9,
                                                       M4 with the M9 units in the middle; cascode
                                                       row of three islands with M8 in the
                                                       middle, because its source and drain nets
                                                       differ from M3's; dummies at both ends
feedback pair   fb_amp M3, M4                          ABBA ABBA of two-finger units of 10 um,
                                                       one dummy finger at each end tied to FT
feedback tail   fb_amp M5, M6                          fingers of 7.5 um, the two M6 units in the
                                                       middle, dummies at both ends
followers       fb_amp M1, M2, M10, M11                M2 and M11 mirrored, each in an n-well tied
                                                       to its source (FS, RP) in metal; M1 and
                                                       M10 ABBA in the VDD well between them
RL              main_pair R1, R2                       six units in a row, R1 and R2 interleaved
                                                       A B B A, a dummy at both ends
RF group        fb_amp R1 to R8                        18 units in a row; the two units of each
                                                       resistor mirrored about the centre, R1 and
                                                       R2 next to it, a dummy at both ends
=============== ====================================== ==========================================

Each group sits in a tap ring. NMOS rings and the resistor rings are p-taps
on VSS, and each PMOS ring is an n-tap on its well's net. Three metal3 spines
carry VSS from the rings and the source stripes to a metal2 rail along the
bottom edge.

Every resistor is drawn as two straight units of res_high_po_1p41, as in the
schematic. The script holds a table of each resistor's unit length and nets,
and the arrays are wired from it: middle nodes join over the top of the array
and the outer nodes leave from the lower heads, so a length is changed in one
place.

OUTP and OUTN leave RL from the two units over the pair's centre and run down
in metal3 0.945 um either side of it, and IN and FBI run to the left edge
from the top and bottom pad rows of the pair. FS and RP run down to the
feedback pair's gates mirrored about its centre, and so do FBB and FBO from
RF.

2 Ports and labels
------------------

The ports are labelled in the top cell as listed below.

====== ====== ==================================================
Port   Layer  Place
====== ====== ==================================================
VDD    met2   strap along the lower heads of RL and RF
VSS    met2   rail along the bottom edge
IN     met2   left edge, top pad row of the pair
FBI    met2   left edge, bottom pad row of the pair
FBO    met3   line from RF down to the feedback pair
OUTP   met3   line from RL down to the pair
OUTN   met3   line from RL down to the pair
VDAC   met2   stub east of M7
VBN    met2   left edge, gates of the lower tail row
VBC    met2   left edge, gates of the cascode row
VBP    met2   gate strap of M1 and M10
====== ====== ==================================================

The inner nets below are labelled too. Each label is the name that the net
has in the extracted netlist once LVS matches, so a bench probes the same
node whether the layout matches or carries a fault (see
layout-probe-labels).

========== ========================
Label      Probe
========== ========================
SRC        v(xcore.src)
xpair_TAIL v(xcore.xpair.tail)
xfb_FS     v(xcore.xfb.fs)
xfb_FT     v(xcore.xfb.ft)
xfb_FBB    v(xcore.xfb.fbb)
xfb_RP     v(xcore.xfb.rp)
xfb_RN     v(xcore.xfb.rn)
xfb_RT     v(xcore.xfb.rt)
xfb_RD     v(xcore.xfb.rd)
xfb_VBF    v(xcore.xfb.vbf)
========== ========================

SRC is a net of balun_core itself, so v(xcore.xpair.src) names no node, on
the schematic or on the extraction.

3 Results
---------

The figures below come from the analog sign-off configuration of the core
(signoff/balun_core.toml), which runs DRC in KLayout and Magic, LVS and
extraction (capacitance only) and passes with zero DRC errors.

=========================== ==========
Figure                      Value
=========================== ==========
area                        4986 um2
wiring capacitance          459 fF
OUTP, OUTN wiring           8.0, 7.9 fF
FBO wiring                  18.8 fF
=========================== ==========

The conversion gain at 10 MHz of the core alone (bench core, FBO joined to
FBI, VDAC bisected for a balanced output) is compared below with the same
bench on the schematic and with the ac bench on the schematic. The ac bench
loads the outputs with the calibration filter and trims VDAC in DAC steps,
which costs it about 0.5 dB at 10 MHz; its gain at 1 MHz agrees with the core
bench within 0.1 dB.

========= ============= =============== ===============
Corner    core, layout  core, schematic ac, schematic
========= ============= =============== ===============
tt        18.12 dB      18.07 dB        17.60 dB
ss_cold   20.10 dB      20.11 dB        19.53 dB
ff_hot    16.04 dB      15.94 dB        15.59 dB
========= ============= =============== ===============

The layout fault of the configuration straps the drain of one M1 unit to
OUTP, and LVS catches it.
