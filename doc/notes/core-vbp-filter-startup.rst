VBP filter slows the start-up
=============================

The filter that quiets VBP at the SRC follower's current source first had a
5 pF capacitor. Its bypass switch is closed until CAL_DONE, so at power-up
the bias mirror's VBP leg (20 uA) had to pull the capacitor down by about
1 V before VBP settled, and the start-up bench gave 0.657 us at tt and
0.896 us at ff_hot against the 1 us row.

The capacitor is now 2 pF (pfet 24/10 in accumulation) and the resistor
2.1 MOhm (18 units of 0.35 x 118 um), which keeps the corner near 40 kHz.
The start-up bench gives 0.42, 0.45 and 0.51 us at tt, ss_cold and ff_hot
on the schematic, and the input noise at 1 MHz rises by 0.4 nV/rtHz at tt
from the resistor's own noise.
