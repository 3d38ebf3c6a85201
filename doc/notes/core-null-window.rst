DAC null outside the trim window
================================

The first cut of fb_amp took the feedback tail from VBN and VBC (15 cascoded
units, 150 uA). Its DAC null moved from 1.154 V (ff_hot) to 1.230 V
(ss_cold) and to 1.249 V at 105 C, 1.71 V and high resistors, and 20
mismatch seeds spread it by a further sigma of 5.6 to 7.6 mV. Codes 4 to 59
of a 140 mV window span 120 mV, so the hot low-supply crossing and the
ff corners could not share one window once mismatch was added.

The cause is the drop across RF. With a fixed tail current it follows the
resistor corner and the supply differently from the 1.2 V that FBO must reach,
by +0.15 V at ss_cold, -0.15 V at ff_hot and +0.20 V at the hot crossing,
and the feedback pair's gain of about 6 only divides that error. The same
term also made the null follow the bias current, so the mismatch of the bias
unit added to the spread.

The tail now mirrors a diode fed through five copies of RF (the
resistor-referenced tail of the architecture, section 5). The nominal null
spans 1.182 to 1.215 V over the corners and crossings, and 1.170 to 1.224 V
with 20 seeds at the extremes. The tail current varies from 116 to 180 uA,
which its plain (uncascoded) mirror absorbs with more than 480 mV of
headroom.
