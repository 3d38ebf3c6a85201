balun_core main pair, feedback amplifier and replica
=====================================================

1 Design
--------

main_pair is a resistor-loaded NMOS pair. IN drives M1, whose drain is OUTN,
and FBI drives M2, whose drain is OUTP, so V(OUTP) - V(OUTN) rises with IN.
The coupled source (SRC) sits on a cascoded tail of 24 NMOS units (250 uA),
with the lower device on VBN and the cascode on VBC. M1 has eight times the
gate area of M2 (72/1.78 against 32/0.5) at the same W/L within 10 mV of
VGS, because its flicker noise reaches the input directly, while FBI is
driven through RF and must not carry more capacitance. Two MIM capacitors
(2.5 pF in all) hold SRC, which the larger M1 would otherwise pull with IN
through its gate capacitance (core-in-device-phase).

fb_amp holds the rest of the common-mode loop. A PMOS source follower (M2,
gate SRC, 40 uA from four VBP units) lifts SRC by one source-gate drop to FS,
and FS drives the first gate of the feedback pair (M3, M4), whose first
drain is FBO. A rise of SRC therefore lowers FBO, and the loop closes through
FBI with one inversion. The follower's source M1 takes its gate from VBPF, a
copy of VBP filtered to 38 kHz (R8, C2) after CAL_DONE, because the noise of
the bias mirror's VBP leg otherwise reaches FS.

The feedback tail carries 2 (VDD - X) / RF, where X is held at the midpoint
of VREFH and VREFL. One copy of RF (R6) runs from VDD to X into MR, and two
degenerated copies of MR (M5A, M5B) form the tail, so each half of the
feedback pair carries (VDD - X) / RF at the null and FBO = X whatever the
supply. An amplifier holds X: NMOS followers shift X and the reference
midpoint down by one VGS (MFX against MFH and MFL), and a PMOS pair (MPA,
MPB) with an NMOS mirror drives G, the gate of MR and the tail. CG (0.8 pF
from G to VDD) sets the loop's dominant pole and carries a supply step to G
before the loop acts. A hold-off (MKP1, MKP2, MK, MD) keeps G at VSS while
IBIAS is absent, so the macro then draws no current. The first release's
tail, a mirror of a diode fed through five copies of RF, had a VGS
intercept and left half of a supply change on FBO (design review, T1).

fb_replica drives the feedback pair's second gate (RP) from VDAC through a
replica of the two level shifts: an NMOS follower M7 at M1's density and
length, sunk by four units of the main tail, then a PMOS follower (M10, M11)
at the density of fb_amp's M2. The two shifts cancel, so the DAC null sits
near 1.2 V at every corner. A 13 us low-pass filter (R4, 1.42 MOhm; M16,
9.3 pF) quiets RP after calibration, and the pfet M12 bypasses it while
CAL_DONE is low, so that the 100 ns trials and the start-up are not slowed.
M12 opens 137 to 258 ns after CAL_DONE through a slow gate drive (M14, M17),
because sar_cal sets the final code on the edge that raises done, and a
dummy (M13) takes back its charge. C1 (0.2 pF from RP to VDD) gives RP at
1 MHz the supply step that FS carries, which the filter would otherwise
remove (core-replica-filter-supply).

Every finger of a matched device lies in the kit's model bin of its own
width whatever ngspice compatibility mode is set where the layout allows it
(see core-replica-bins); the devices of the new reference have fingers of
5 to 15 um.

balun_core (spice/balun_core.spice) instantiates the three blocks. FBO and
FBI are separate ports, and the level above joins them.

2 Ports
-------

The subcircuits are netlisted with the ports below, in this order.

=========== =====================================================================
Subcircuit  Ports
=========== =====================================================================
main_pair   VDD VSS IN FBI OUTP OUTN SRC VBN VBC
fb_replica  VDD VSS VDAC RP VBP VBN VBC CAL_DONE
fb_amp      VDD VSS SRC RP FBO VREFH VREFL VBP VBN CAL_DONE
balun_core  VDD VSS IN FBI FBO OUTP OUTN VDAC VREFH VREFL VBN VBC VBP CAL_DONE
=========== =====================================================================

VDAC drives the gate of M7 only. VREFH and VREFL drive the gates of MFH and
MFL only. VBN, VBC and VBP drive gates only. CAL_DONE drives two kit
inverters.

3 Devices
---------

The sizes and the reason for each are listed below (the schematic carries
the same reason beside each device). Every resistor of a matched group is
series units of the 1.41 um res_high_po, as in the layout, with the unit
length shortened to hold the value with both contact heads (design review,
finding D1). The filter resistors match nothing and carry no DC current, so
they use the 0.35 um unit.

=================== ================================ ================================================
Device              Size                             Reason
=================== ================================ ================================================
main_pair M1        nfet W 72, L 1.78, nf 8          eight times the gate area of M2 for flicker noise
main_pair M2        nfet W 32, L 0.5, nf 4           FBI side kept small: FBI is driven through RF
main_pair C1, C2    MIM 25 x 25 um                   2.5 pF on SRC, phase at 50 MHz inside its row
main_pair R1, R2    2 x res_high_po 1.41 x 4.87      2.80 kOhm, output common mode VDD - 0.35 V
main_pair M3, M4    nfet W 250, L 0.5, nf 24         24 cascode and 24 lower units, 250 uA
fb_amp M1           pfet W 80, L 0.5, nf 4           four VBP units, 40 uA, gate on VBPF
fb_amp M2           pfet W 80, L 0.5, nf 4           weak inversion at 40 uA, n-well on FS
fb_amp R8, C2       18 x res_high_po 0.35 x 118, MIM 2.1 MOhm over an n-well on VDD and 2 pF to VDD
                    32 x 32 um
fb_amp M7           nfet W 1, L 0.15                 bypass of R8 until CAL_DONE
fb_amp M3, M4       nfet W 80, L 0.5, nf 8           gm 1.50 mS at 73 uA, A = gm RF / 2 = 6.0
fb_amp R1, R2       2 x res_high_po 1.41 x 16.12     8.0 kOhm, FBO at 1.2 V
fb_amp R6           2 x res_high_po 1.41 x 16.12     copy of RF from VDD to X
fb_amp MR, M5A, M5B nfet W 24, L 2, nf 4             reference and two tail copies, L 2 for flicker
fb_amp R7, R5A, R5B res_high_po 1.41 x 7.54          2.0 kOhm degeneration, 0.15 to 0.19 V
fb_amp MFX          nfet W 10, L 2, nf 2             level shift of X in strong inversion
fb_amp MFH, MFL     nfet W 5, L 2                    level shift of the reference midpoint
fb_amp MSX, MSR     nfet W 20, L 1, nf 2             about 10 uA each from VBN
fb_amp MPA, MPB     pfet W 30, L 0.5, nf 2           PMOS pair, own n-well on PT
fb_amp MPT1, MPT2   pfet W 20, L 0.5                 two VBP units, 20 uA
fb_amp MNA, MNB     nfet W 3, L 3                    low-gm mirror, little noise
fb_amp CG           MIM 20 x 20 um                   0.8 pF from G to VDD, dominant pole
fb_amp MKP1, MKP2   pfet W 0.42, L 4                 pull-up of the hold-off, under 1 uA
fb_amp MK, MD       nfet W 5 and 1, L 0.5            hold G at VSS without IBIAS
fb_replica M7       nfet W 24, L 1.78, nf 2          M1's density at 41.7 uA
fb_replica R3       2 x res_high_po 1.41 x 16.12     8.0 kOhm, M7 drain near the main-pair level
fb_replica M8, M9   nfet W 41.67, L 0.5, nf 4        four units of the main tail array, 41.7 uA
fb_replica M10, M11 pfet W 240, L 0.5, nf 12         fb_amp's follower density at 120 uA
fb_replica R4, M16  12 x res_high_po 0.35 x 118,     RP filter of 13 us
                    nfet W 120, L 10, nf 6
fb_replica M12, M13 pfet W 32 and 4.5, L 0.15        bypass and its charge dummy
fb_replica C1       MIM 10 x 10 um                   0.2 pF from RP to VDD
=================== ================================ ================================================

The drawn blocks carry no wire estimates: the extraction of the layout
brings the wiring (layout-balun-core).

4 Performance
-------------

The figures of this section are those of the first release's first cut
(one-piece resistors, odd finger counts, wire estimates, the five-copy tail
reference and a symmetric pair), kept as the record of its design. The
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
