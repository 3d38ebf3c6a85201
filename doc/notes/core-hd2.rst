What sets HD2 of the balun
==========================

1 Mechanism
-----------

The tail loop senses SRC, and SRC carries the pair's square-law term as well
as the input common mode. For a differential input vid across the pair,
SRC moves at twice the signal frequency by about vid^2 / (16 Vov), where
1/Vov is the mean of 1/Vov of M1 and M2 when their gm are close. The loop
returns 2T/(1+T) of this to FBI as a differential input, so

    HD2 = 2T/(1+T) x vid / (16 Vov)

relative to the fundamental. At 200 mVpp differential output and 10 MHz,
vid is about 22 mV peak, Vov about 0.12 V and T about 1.8 at tt, which gives
-36.7 dBc. The pair alone, with FBI held at its operating point, gives
-54 to -63 dBc, so the loop term sets HD2 by 17 dB or more. HD3 is set by
the pair's compression and stays near -62 to -66 dBc.

2 Measured
----------

The table gives HD2 and HD3 of the differential output at 200 mVpp and
10 MHz before and after the change of M1 to 72/1.78 and of SRC to 2.5 pF
(schematic netlists).

====================== ============ ============ ============
Figure                 tt           ss_cold      ff_hot
====================== ============ ============ ============
HD2 before (dBc)       -36.6        -37.4        -35.7
HD2 after (dBc)        -37.5        -37.9        -36.6
HD3 before (dBc)       -64.1        -65.5        -61.8
HD3 after (dBc)        -64.6        -66.4        -62.3
HD2, FBI held (dBc)    -54.4        -55.8        -53.7
====================== ============ ============ ============

The 0.5 to 0.9 dB gained follows the formula. M1 now runs at a larger
overdrive (0.149 against 0.115 V) and T is lower (boost 4.26 against
4.57 dB), while the lower gain of the held pair asks for a slightly larger
vid. With FBI held the symmetric pair gave -60.5 to -62.6 dBc, and the
asymmetric one gives -54 dBc, because the two curvatures no longer cancel
in the differential current.

3 Sensitivities
---------------

Each of the following was run at tt on the same deck, with the amplitude set
for 200 mVpp at the output, around an earlier M1 of 96/1.33 with load units
of 4.40 um (HD2 -35.9 dBc):

- M2 at 16/0.5 or 64/0.5 in place of 32/0.5 (overdrive 0.149 or 0.089 V):
  -0.6 or +0.7 dB, with T moving against the overdrive.
- Main tail 25 % higher (30 units, load units of 3.6 um for the same gain):
  -1.1 dB for 62 uA more.
- M1 at 80/1.6 or 64/2, the same area at a lower W/L: -0.4 or -1.1 dB,
  with 0.9 or 2.3 dB less gain.

The stretch limit of -50 dBc needs about 13 dB more. That is an overdrive
four to five times larger (no headroom for it at 1.71 V), a loop gain
near 0.2 (which fails the 3 dB boost row), or a loop that senses the input
common mode without the pair's square-law term. The last is a change of the
sensing, not of the pair.

The figures come from transients of a copy of the ac deck with a 10 MHz
sine through 50 ohm, a fixed 0.1 ns maximum step, 0.4 us of settling and an
FFT over 20 whole periods resampled onto a uniform grid.
