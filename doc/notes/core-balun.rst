balun_core main pair and feedback amplifier
===========================================

1 Design
--------

main_pair is a resistor-loaded NMOS pair. IN drives M1, whose drain is OUTN,
and FBI drives M2, whose drain is OUTP, so V(OUTP) - V(OUTN) rises with IN.
The coupled source (SRC) sits on a cascoded tail of 24 NMOS units (250 uA),
with the lower device on VBN and the cascode on VBC.

fb_amp holds the rest of the common-mode loop. A PMOS source follower (M2,
gate SRC, 40 uA from four VBP units) lifts SRC by one source-gate drop to FS.
Its n-well is tied to FS, and it runs in weak inversion so that FS stays
130 mV or more below the saturation limit of its current source at ss_cold.
FS drives the first gate of the feedback pair (M3, M4), whose first drain is
FBO. A rise of SRC therefore lowers FBO, and the loop closes through FBI with
one inversion.

The second gate of the feedback pair is driven from VDAC through a replica
of the same two level shifts. M7 is an NMOS follower at the main-pair current
density (W scaled by 41.7/125, same L), sunk by four cascoded units, and its
drain resistor R3 drops about the same 0.35 V as RL (0.33 V), so that its
drain-source voltage also matches. M11 copies the SRC follower. The two shifts cancel, so the DAC
null sits near 1.2 V at every corner.

The feedback tail (M5, 20 fingers) is not biased from VBN. It mirrors 5:1
a diode (M6, four fingers of the same width) fed through five series copies of RF, so the tail
carries (VDD - VBF) / RF and the drop across RF is (VDD - VBF) / 2. The
resistor corner then cancels in the DAC null and half of a supply change
reaches FBO, and the null no longer depends on the bias current. The
reference leg adds 29 uA at tt. This is the resistor-referenced tail of the
architecture (section 5). The first cut with a VBN tail is described in
core-null-window.

Every finger is 8 um wide or more, so each device is evaluated in the model
bin of its own width whatever ngspice compatibility mode is set (see
core-replica-bins).

balun_core (spice/balun_core.spice) instantiates the two blocks. FBO and FBI
are separate ports, and the level above joins them.

2 Ports
-------

The subcircuits are netlisted with the ports below, in this order.

=========== ============================================================
Subcircuit  Ports
=========== ============================================================
main_pair   VDD VSS IN FBI OUTP OUTN SRC VBN VBC
fb_amp      VDD VSS SRC VDAC FBO VBP VBN VBC
balun_core  VDD VSS IN FBI FBO OUTP OUTN VDAC VBN VBC VBP
=========== ============================================================

VDAC drives the gate of M7 only. VBN, VBC and VBP drive gates only.

3 Devices
---------

The sizes and the reason for each are listed below, as drawn (the schematic
carries the same reason beside each device). Every resistor is two series
units of the 1.41 um res_high_po, as in the layout, with the unit length
shortened to hold the value with both contact heads (design review, finding
D1). The finger counts are even for the common-centroid and interleaved
arrays of the layout.

=================== ================================ =============================================
Device              Size                             Reason
=================== ================================ =============================================
main_pair M1, M2    nfet W 32, L 0.5, nf 4           gm 1.8 mS at 125 uA, 8 um fingers for ABBA
main_pair R1, R2    2 x res_high_po 1.41 x 4.87      2.80 kOhm, output common mode VDD - 0.35 V
main_pair M3, M4    nfet W 250, L 0.5, nf 24         24 cascode and 24 lower units, 250 uA
fb_amp M2, M11      pfet W 80, L 0.5, nf 4           weak inversion at 40 uA, n-well on source
fb_amp M1, M10      pfet W 80, L 0.5, nf 4           four VBP units, 40 uA
fb_amp M3, M4       nfet W 80, L 0.5, nf 8           gm 1.50 mS at 73 uA, A = gm RF / 2 = 6.0
fb_amp R1, R2       2 x res_high_po 1.41 x 16.12     8.0 kOhm, FBO at 1.2 V at tt
fb_amp M5           nfet W 150, L 0.5, nf 20         tail, 5 x the reference, 145 uA at tt
fb_amp M6           nfet W 30, L 0.5, nf 4           reference diode, middle of the tail array
fb_amp R4 to R8     2 x res_high_po 1.41 x 16.12     five copies of RF, reference resistor
fb_amp M7           nfet W 10.67, L 0.5, nf 1        main-pair density at 41.7 uA
fb_amp R3           2 x res_high_po 1.41 x 16.12     8.0 kOhm, M7 drain near the main-pair level
fb_amp M8, M9       nfet W 41.67, L 0.5, nf 4        four units of the main tail array, 41.7 uA
=================== ================================ =============================================

The drawn blocks carry no wire estimates: the extraction of the layout
brings the wiring (layout-balun-core).

4 Performance
-------------

The figures of this section are those of the first cut (one-piece resistors,
odd finger counts, wire estimates), kept as the record of its design. The
figures of the drawn core over the corners and the crossings are in the
README and in the crossings table. They came from ngspice runs of the
schematic netlists (kit junction areas, wire estimates) with 250 fF on each
output. The testbench biases the
core with ideal copies of the units (a 10 uA unit pair whose lower device is
held at 0.135 V, a 10 uA PMOS diode), drives IN at 1.2 V through 50 Ohm and
joins FBO to FBI. VDAC comes from an ideal source set by a 24-step bisection
for zero output offset. The held figures use a second core with FBI held at
the operating point of FBO, and the loop figures come from Tian's double
injection between FBO and FBI.

4.1 Corners
~~~~~~~~~~~

The table gives the figures at the three corners.

=============================== ========== ========== ==========
Figure                          tt         ss_cold    ff_hot
=============================== ========== ========== ==========
Conversion gain, 10 MHz (dB)    17.33      19.39      15.22
Gain with FBI held (dB)         12.80      14.82      10.78
Boost (dB)                      4.53       4.57       4.45
-3 dB bandwidth (MHz)           185        173        197
Phase at 50 MHz (deg)           179.6      179.6      179.6
Loop gain T at 100 kHz          2.18       2.25       2.02
Unity-gain frequency (MHz)      198        205        185
Phase margin (deg)              102.9      100.7      106.8
DAC null VDAC (V)               1.1948     1.2000     1.1879
Replica gain, VDAC to M4 gate   0.827      0.825      0.827
Output step for 2.19 mV (mV)    12.9       16.5       9.9
Feedback tail current (uA)      145        116        179
=============================== ========== ========== ==========

The headroom (drain-source voltage minus the device's own saturation voltage)
is listed below in millivolts. The main tail's lower device gets the
drain-source voltage that VBC sets, so its headroom needs at least 0.125 V
from the bias at ff_hot.

=============================== ========== ========== ==========
Device                          tt         ss_cold    ff_hot
=============================== ========== ========== ==========
main_pair M4, tail lower        52         67         36
main_pair M3, tail cascode      181        157        202
fb_amp M1, SRC follower source  304        135        496
fb_amp M3, M4, feedback pair    490        471        526
fb_amp M5, feedback tail        566        623        483
fb_amp M9, replica sink lower   52         67         35
=============================== ========== ========== ==========

The core draws 537 uA at tt (main tail 250, feedback tail 145, three
followers 120, tail reference 29).

4.2 Mismatch and trim window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC null was searched with MC_MM_SWITCH = 1 and seeds 1 to 20. The ideal
bias devices of the testbench carry mismatch too. Seeds 1 to 20 were also run
at the two crossings with the highest and the lowest null.

=============================== ======== ========== ======== ========
Condition                       Mean (V) Sigma (mV) Min (V)  Max (V)
=============================== ======== ========== ======== ========
tt                              1.1939   5.3        1.1832   1.2043
ss_cold                         1.1992   5.3        1.1886   1.2094
ff_hot                          1.1869   5.4        1.1761   1.1975
ff, 1.71 V, 105 C, typical R    1.2140   5.1        1.2038   1.2240
ff, 1.89 V, -40 C, low R        1.1813   5.5        1.1701   1.1921
=============================== ======== ========== ======== ========

Every null found lies between 1.170 and 1.224 V. With VREFL at 1.13 V and
VREFH at 1.27 V (tap k at VREFL + k x 2.19 mV) these nulls fall on codes 18
to 43, and the nominal corners on codes 26 to 32.

4.3 Crossings
~~~~~~~~~~~~~

Each crossing was run once with the nominal bench. None broke a target. The
lowest headroom was 58 mV on the follower sources (sf, -40 C, 1.71 V) and
33 mV on the main tail's lower device (ss, 105 C, 1.71 V, high R).

=========================== ======== ========= ====== ========= ========
Crossing                    Null (V) Gain (dB) Boost  BW (MHz)  PM (deg)
=========================== ======== ========= ====== ========= ========
sf, 1.71 V, -40 C           1.2053   18.34     4.57   195       100.7
fs, 1.71 V, -40 C           1.1964   18.50     4.53   190       102.5
ff, 1.71 V, 105 C, low R    1.2136   15.02     4.30   194       110.6
ff, 1.71 V, 105 C, typ R    1.2149   16.35     4.33   171       108.8
ss, 1.71 V, 105 C, high R   1.2119   17.15     4.32   154       108.6
tt, 1.71 V, 105 C, high R   1.2139   17.29     4.34   154       108.1
ff, 1.89 V, -40 C, low R    1.1822   17.39     4.67   223       99.9
=========================== ======== ========= ====== ========= ========
