Calibration trials with the RP filter capacitor
===============================================

The RP filter needs R C^2 of at least 4kT / ((2 pi f)^2 vn^2) for its
resistor to stay below vn at f = 1 MHz. For 1.8 nV/rtHz that is 1.3 MOhm with
10 pF or 0.32 MOhm with 20 pF. While CAL_DONE is low the resistor is
bypassed but the capacitor is not, so the PMOS replica follower drives it
through the switch in every trial, and RP must settle to a small fraction of
a code within the 100 ns from a code change to the comparator clock.

The first cut kept the follower at 40 uA and put 20 pF on RP. At tt the
comparator input at the clock edge then differed from the settled output by
25 to 43 mV (switch of 16 or 4 um), against the 1 mV of the
decision_settling row. The table gives the same figure at ss_cold and
slow_hot for the sizes that were tried, and for the core before the filter
was added.

================================================ ============ ============
Follower current, switch width, capacitor        ss_cold (mV) slow_hot (mV)
================================================ ============ ============
No filter, former M1                             0.62         0.39
80 uA, 16 um, 10 pF                              0.88
120 uA, 16 um, 10 pF                             0.62         1.07
120 uA, 32 um, 10 pF                             0.42         0.85
160 uA, 16 um, 10 pF                             0.50
160 uA, 24 um, 20 pF                             1.03
120 uA, 32 um, 9.3 pF, M1 at 72/1.78 (present)   0.34         0.70
================================================ ============ ============

M10 and M11 are therefore three copies of fb_amp's SRC follower and its
source (120 uA, 80 uA more than before), M12 is 32/0.15, and the capacitor
is M16, a 120/10 NFET whose gate on RP stays in inversion (9.3 pF at tt).
A cap_mim_m3_1 of the same value would take 4650 um2 against about
1400 um2. R4A to R4L are 0.35 um wide, because 1.42 MOhm in the 1.41 um unit
would take about 6250 um of body, some 12000 um2, against about 1160 um2
for twelve 0.35 x 118 um units. Nothing matches this resistor and it carries
no DC current.

The capacitor also lowers the core's bandwidth. RP is then a capacitive node
rather than the follower's resistive one, and the gain droops faster
above 10 MHz. With the present M1 the bandwidth at slow_hot is 144.6 MHz
without the filter and 129.8 MHz with it. The figures come from copies of
the cal and ac decks on the schematic netlists, with sar_cal in d_cosim and
CAL_DONE taken from its done output through a kit buffer.
