Output phase with the large IN device
=====================================

main_pair M1 (gate IN) was given eight times the gate area of M2 for its
flicker noise, 72/1.78 against 32/0.5. Its gate-source capacitance is then
0.61 pF against 0.07 pF. The current through it flows from IN into SRC, and
because the tail is a current source it is taken from the drain currents of
both devices. It therefore reaches both outputs as a common-mode current in
quadrature with the signal, about 6 % of the differential current at 50 MHz.
The phase of OUTP against OUTN moved from 179.0 to 186.0 deg at tt and to
186.9 deg at slow_hot, outside the 180 +- 5 deg row. The first size tried,
96/1.33, gave 185 to 186 deg in the same way. Four times the area gave
182 deg, but kept most of the flicker noise.

SRC follows the input by about 1/(1+T) of the pair's differential drive, so
a capacitor from SRC to VSS draws a current of the opposite sign that grows
with frequency in the same way. C1 and C2, two cap_mim_m3_1 of 25 x 25 um
(2.5 pF, bottom plate on VSS), bring the phase back inside the row at every
corner and crossing. The capacitor adds a pole at SRC inside the tail loop,
which lowers the phase margin, and it eases the gain droop above 10 MHz,
which raises the bandwidth.

The table gives the figures of the schematic netlists with M1 at 72/1.78,
without and with C1 and C2.

====================== ============ ============ ============ ============
Figure                 tt           ss_cold      ff_hot       slow_hot
====================== ============ ============ ============ ============
Phase, no C1, C2 (deg) 186.0        185.5        186.6        186.9
Phase (deg)            181.7        181.4        182.1        180.2
Bandwidth, no C1, C2   146.1 MHz    129.2 MHz    167.5 MHz    122.4 MHz
Bandwidth              166.2 MHz    148.5 MHz    182.3 MHz    129.8 MHz
Phase margin (deg)     74.7         73.4         78.8
====================== ============ ============ ============ ============

Over the eight crossings the phase stays between 180.2 and 182.5 deg, and
the least phase margin is 69.9 deg at fast_cold (101.5 deg at tt before the
change). M2 is unchanged, so no capacitance was added on FBI in the
schematic. SRC is quieter with C1 and C2, which bootstraps M2's gate-source
capacitance less, and the capacitance seen into FBI rises by 1.3 to 3.5 fF
at 50 MHz and by 8.6 to 13.7 fF at 100 MHz. The bandwidth figures above
already include this. The figures come from ngspice runs of copies of the ac
and loop decks, with the core's schematic netlists and CAL_DONE driven high
from a kit buffer.
