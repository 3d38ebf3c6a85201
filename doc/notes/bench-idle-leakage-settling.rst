Idle current read before the bias nets had settled
==================================================

The first idle bench ran for 10 us after the supply ramp and read 103.4 uA
at tt over its late window, against 171 uA from an operating point of the
same deck with its sources held at their final values. Neither number was
wrong. With IBIAS at zero, VBN, VBC and VBP are held only by leakage, and
after the ramp VBP sat at 1.65 V and crept down. The supply current was
103.8 uA at 10 us, 118 uA at 1 ms, 134 uA at 10 ms and 171.0 uA from
100 ms on, with VBP at 1.415 V, where the operating point had put it. At
ss_cold VBP was still moving at 100 ms and settled before 1 s.

The bench now runs for 2 s with a 1 ms step and reads the mean over 1.5 to
2 s, and prints the change from the mean over 1 to 1.5 s as idle_drift_ua,
which is zero at all three corners. At that step the trapezoidal rule rang
from point to point (130.99 and 138.47 uA in turn at ss_cold), so the deck
uses Gear. A run takes about 8 s of CPU.
