balun_core layout
=================

1 Design
--------

The core is drawn by layout/balun_core.tcl, a Magic script that places the
kit's device generators and standard cells and wires them in metal1 to
metal4. ``make layout`` writes build/layout/balun_core.gds, and
``make layout-plot`` draws doc/plots/balun_core_layout.png. The cell is
128.0 um wide and 126.6 um tall.

The lower part of the cell has four columns. The main column holds, from the
bottom, the lower row of the main tail, its cascode row, the main pair with
the NMOS replica M7 at its centre, and the RL array. The feedback column holds
the feedback pair, the three follower wells and the RF array under CG. The
reference column holds the feedback tail, its degeneration, the X
regulation and the hold-off. The switch column at the right edge holds M17,
M14, M15, M12 with M13, M7 of fb_amp and the three kit inverters between two
tap cells. Metal2 runs horizontally and metal3 vertically between the rows.

Two filter bands lie across the whole width above the columns, each made of
res_high_po_0p35 units of 118 um lying side by side with a dummy at each
end. The lower band holds the eighteen units of R8 in an n-well tied to VDD,
so that their capacitance returns to the supply as the schematic's body
terminal asks. Its n-tap ring is tied to the VDD track on the right. The
upper band holds the twelve units of R4 over the substrate in a p-tap ring
on VSS. Each chain turns at every unit, so VBPF and VBP leave from the right
end of the lower band and FOLLOWER and RP from that of the upper band, and
all four run down to the switch column.

C2 of fb_amp (32 x 32 um, VBPF to VDD) sits over the middle of both bands,
to the right of the SRC capacitors. Its top plate drops in metal4 onto the
end of the VBPF track, and its bottom plate joins the VDD track in metal3.
M16 (RP to VSS, six fingers of 10 um length) lies above the bands at the
left, under C1 and C2 of main_pair, and its RP strap runs under C2 of fb_amp
to the RP exit track. C1 of fb_replica sits alone at the top right and takes
RP from the same strap. No filter device or capacitor lies near FBI, which
leaves the pair at the left edge.

The matching groups are drawn as listed below. Every dummy has its gate and
both stripes on one net, so LVS drops it and the schematic carries no dummy.
All fingers keep the schematic's widths.

=============== ====================================== ==========================================
Group           Devices                                Pattern
=============== ====================================== ==========================================
main pair       main_pair M1, M2, fb_replica M7        M7 (two fingers of 12/1.78) on its own
                                                       diffusion at the centre, and on each side
                                                       M2 (two of 8/0.5), M1 (four of 9/1.78)
                                                       and two VSS dummy fingers, the right half
                                                       mirroring the left
main tail       main_pair M3, M4, fb_replica M8, M9    fingers of 10.42 um, the lower row M4, M9,
                                                       M9, M4 with the M9 units in the middle,
                                                       the cascode row in three islands with M8
                                                       in the middle, dummies at both ends
feedback pair   fb_amp M3, M4                          ABBA ABBA of two-finger units of 10 um,
                                                       one dummy finger at each end tied to FT
feedback tail   fb_amp M5A, M5B, MR                    two rows of 6/2 fingers, A B R R B A over
                                                       B A R R A B
followers       fb_amp M1, M2, MPT, fb_replica M10,    fingers of 20/0.5, M2 in an n-well on FS
                M11                                    on the left, M11 in an n-well on FOLLOWER
                                                       on the right, and between them the VDD
                                                       well with M1 and M10 mirrored about the
                                                       two MPT units, dummies at both ends of
                                                       each well
RL              main_pair R1, R2                       six units in a row, R1 and R2 interleaved
                                                       A B B A, a dummy at both ends
RF group        fb_amp R1, R2, R6, fb_replica R3       ten units in a row, the two units of each
                                                       resistor mirrored about the centre, a
                                                       dummy at both ends
X regulation    fb_amp MFX, MFH, MFL, MSX, MSR, MPA,   MFX between MFH and MFL, MSX about MSR,
                MPB                                    MPA about MPB
=============== ====================================== ==========================================

Each group sits in a tap ring. NMOS rings and the resistor rings are p-taps
on VSS, and each PMOS ring is an n-tap on its well's net. Four metal3 spines
carry VSS from the rings and source stripes to a metal2 rail along the
bottom edge, and a metal3 track at the right of the reference column carries
VDD from the RF rail to the switch column, the R8 band, C2 of fb_amp and C1
of fb_replica.

Four metal3 tracks in the channel between the feedback and reference
columns carry FOLLOWER, VBPF, VBP and RP up to the bands. VBPF runs between
a VDD shield and VBP, which is carried down beside it for the purpose, and
its metal2 run to the exits lies next to that of VBP over the ring of the R8
band. FOLLOWER runs over the edge of its own well. The reason for this order is
given in Supply rejection at ss_cold lost to the neighbours of VBPF.

Every resistor is drawn as the series units of the schematic. The script
holds a table of each unit's length and nets, and the arrays are wired from
it, so a length is changed in one place. Fingers shorter than 0.19 um are
placed at the kit's pitch of 0.48 um and strapped on both pad rows, because
the kit puts their gate contacts on alternate sides (see
layout-short-fingers).

OUTP and OUTN leave RL from the two units over the pair's centre and run down
in metal3 0.945 um either side of it. IN and FBI run to the left edge from
the top and bottom pad rows of the pair. FS runs down to the feedback pair's
top gate row, and RP reaches its bottom gate row from the RP track in the
channel between the feedback and reference columns.

2 Ports and labels
------------------

The ports are labelled in the top cell as listed below.

========= ====== ==================================================
Port      Layer  Place
========= ====== ==================================================
VDD       met2   rail along the lower heads of RF
VSS       met2   rail along the bottom edge
IN        met2   left edge, top pad row of the pair
FBI       met2   left edge, bottom pad row of the pair
FBO       met3   line from RF down to the feedback pair
OUTP      met3   line from RL down to the pair
OUTN      met3   line from RL down to the pair
VDAC      met2   left edge, above the pair
VREFH     met2   gate strap of MFH
VREFL     met2   gate strap of MFL
VBN       met2   left edge, gates of the lower tail row
VBC       met2   left edge, gates of the cascode row
VBP       met2   gate strap of M10 and MPT
CAL_DONE  met2   right edge, inputs of the two inverters on CAL_DONE
========= ====== ==================================================

The inner nets below are labelled too. Each label is the name that the net
has in the extracted netlist once LVS matches, so a bench probes the same
node whether the layout matches or carries a fault (see
layout-probe-labels). Every label appears in build/extracted/balun_core.spice.

============= ===========================
Label         Probe
============= ===========================
SRC           v(xcore.src)
RP            v(xcore.rp)
xpair_TAIL    v(xcore.xpair.tail)
xrep_RN       v(xcore.xrep.rn)
xrep_RD       v(xcore.xrep.rd)
xrep_RT       v(xcore.xrep.rt)
xrep_FOLLOWER v(xcore.xrep.follower)
xfb_FS        v(xcore.xfb.fs)
xfb_FT        v(xcore.xfb.ft)
xfb_FBB       v(xcore.xfb.fbb)
xfb_G         v(xcore.xfb.g)
xfb_X         v(xcore.xfb.x)
xfb_S5A       v(xcore.xfb.s5a)
xfb_VBPF      v(xcore.xfb.vbpf)
============= ===========================

SRC and RP are nets of balun_core itself, so v(xcore.xpair.src) and
v(xcore.xfb.rp) name no node, on the schematic or on the extraction.

3 Results
---------

The figures below come from the analog sign-off configuration of the core
(signoff/balun_core.toml), which runs DRC in KLayout and Magic, LVS and
extraction (capacitance only) and passes with zero DRC errors.

=========================== ==========
Figure                      Value
=========================== ==========
area                        16196 um2
wiring capacitance          1543 fF
OUTP, OUTN wiring           8.5, 13.8 fF
FBO wiring                  19.1 fF
FBI wiring                  7.6 fF
=========================== ==========

The area grew by 1757 um2 over the drawing for the pfet capacitor, because
R8 needs a band and a well of its own. Most of the wiring capacitance sits
on the filter and source nodes (SRC 196 fF, RP 153 fF, FOLLOWER 136 fF,
VBPF 124 fF), whose own capacitors are in the picofarads.

VBPF carries the extracted capacitance listed below. Of the part to VDD,
about 90 fF is the metal4 of the top plate of C2 over its own bottom plate,
which Magic counts as wiring beside the MIM device. The drawing with M6 had
166 fF on VBPF, 97 fF of it to VSS (see Supply rejection lost in the well of
M6).

=============== ==========
Net             Capacitance
=============== ==========
VDD             102.2 fF
VBP             9.6 fF
VSS             4.2 fF
xfb_FS          3.4 fF
xrep_RN         2.0 fF
xrep_FOLLOWER   0.8 fF
others          2.1 fF
Total           124.3 fF
=============== ==========

The R8 units carry their body capacitance in the model, on VDD. Their
contact heads add 5.2 fF to VDD and 2.95 fF to VSS over the seventeen inner
nodes, about 0.17 fF to VSS for each head. Magic's extraction of the kit
sends part of a res_high_po head's capacitance to the substrate even inside
an n-well (a lone unit drawn in an n-well gives the same split), so this
part cannot be moved to VDD in the drawing.

Everything added on FBI in this release, layout included, must stay within
15 fF, of which the top-level wire estimate takes 3.25 fF. Nothing near the
pair moved, and FBI's extracted capacitance to every other net is the same
as in the previous drawing.

============ ============
Net          FBI to net
============ ============
VSS          2.35 fF
SRC          2.09 fF
OUTP         1.36 fF
IN           0.61 fF
xrep_RN      0.50 fF
OUTN         0.24 fF
VBC          0.18 fF
VDAC         0.18 fF
xrep_RD      0.11 fF
VDD          0.01 fF
Total        7.63 fF
============ ============

The conversion gain at 10 MHz of the core alone (bench core, FBO joined to
FBI, VDAC bisected for a balanced output) is compared below with the same
bench on the schematic.

========= ============= ===============
Corner    Layout        Schematic
========= ============= ===============
tt        17.18 dB      17.16 dB
ss_cold   19.20 dB      19.23 dB
ff_hot    15.05 dB      14.98 dB
========= ============= ===============

The ac and supply benches of the models configuration give the figures
below on the extraction and on the schematic netlists. Mismatch was not
simulated in these runs.

================ ========== ============= ===============
Figure           Corner     Extraction    Schematic
================ ========== ============= ===============
gain_db          tt         16.69 dB      16.67 dB
gain_db          ss_cold    18.59 dB      18.63 dB
gain_db          ff_hot     14.71 dB      14.64 dB
boost_db         tt         4.21 dB       4.22 dB
boost_db         ss_cold    4.25 dB       4.26 dB
boost_db         ff_hot     4.15 dB       4.16 dB
bw_mhz           tt         147.0 MHz     161.8 MHz
bw_mhz           ss_cold    130.3 MHz     142.3 MHz
bw_mhz           ff_hot     159.5 MHz     177.5 MHz
phase_deg        tt         181.49 deg    181.61 deg
phase_deg        ss_cold    180.94 deg    181.04 deg
phase_deg        ff_hot     181.77 deg    181.96 deg
psrr_db          tt         52.7 dB       47.0 dB
psrr_db          ss_cold    48.5 dB       52.5 dB
psrr_db          ff_hot     53.3 dB       46.1 dB
================ ========== ============= ===============

The psrr row (at least 40 dB) is met at every corner. Its figure is the
residue of a cancellation between FS and the filtered replica, so the
extraction can lie above the schematic at one corner and below it at
another. At ss_cold the remaining loss comes mostly from VBPF's capacitance
to VSS and to FS (see Supply rejection at ss_cold lost to the neighbours of
VBPF). At tt the bandwidth on the extraction is 147.0 MHz, against 147.2
MHz for the previous drawing.

The layout fault of the configuration straps the drain of one M1 finger to
OUTP, and LVS catches it. The circuit fault of the models configuration
draws RF ten times too short in the schematic and in the layout script. On
its extraction LVS matches, and the ac bench at tt gives boost_db of 0.01
dB, with the trim at code 0 and FBO at 1.61 V against 1.21 V without the
fault.
