Source level with the large IN device
=====================================

The first IN device of eight times the gate area was 96/1.33 (W/L 72). Its
gate-source voltage at 125 uA was 41 mV below that of M2 at tt (0.765
against 0.807 V), because a 1.33 um channel sits in a model bin with a lower
threshold (0.67 against 0.72 V) and the wider device runs at a lower
overdrive. SRC rose by 38 mV, and with it the SRC follower output FS and
the replica output that tracks FS at the DAC null. At sf_cold (sf, 1.71 V,
-40 C) the headroom of the SRC follower's current source (fb_amp M1) fell
from 44 to 13 mV, and that of the replica current source (fb_replica M10)
from 39 to 0 mV.

M1 is now 72/1.78 (W/L 40), with the same gate area and a gate-source
voltage within 10 mV of M2's. The replica follower M7 follows it at
24/1.78. The table compares the two sizes on the schematic netlists.

============================================= ============ ============
Figure                                        96/1.33      72/1.78
============================================= ============ ============
M1 gate-source voltage at tt (V)              0.765        0.792
SRC at tt (V)                                 0.435        0.407
fb_amp M1 headroom, sf_cold / ss_cold (mV)    13 / 78      34 / 101
fb_replica M10 headroom, sf_cold (mV)         0            27
Gain at ff_hot (dB)                           15.5         14.6
Trim code at tt, ss_cold, ff_hot              34, 36, 32   30, 33, 27
M1 noise at 1 MHz, tt (nV/rtHz)               6.2          6.7
============================================= ============ ============

The lower gm of 72/1.78 (1.55 against 1.92 mS) costs 0.9 dB of gain and
0.5 nV/rtHz of thermal noise. With it the load resistors keep their
4.87 um units, where 96/1.33 needed 4.40 um for the bandwidth, and the trim
codes of the corners and crossings lie between 25 and 40.
