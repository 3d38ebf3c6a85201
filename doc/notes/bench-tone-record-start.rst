Tone record a few picoseconds short
===================================

The tone bench stores its record from the end of the settling time and
takes the FFT over the last 20 periods. The first run was refused: the
record held 19.99999 periods, because ngspice stored its first point 2.4 ps
after tstart. Interpolating back to tstart would have put an invented
sample in the window, so the deck now starts the record 10 ns early and the
measurement still asks for 20 whole periods.

The record uses a fixed 0.2 ns step. Against a 0.1 ns step at tt, HD2 moved
by 0.002 dB and HD3 by 0.008 dB (-36.584 and -63.988 dBc), and the run took
40 s of CPU instead of 84 s. A 0.5 ns step moved HD3 by 0.023 dB.
