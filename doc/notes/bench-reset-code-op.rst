Calibration bench started away from the reset code
==================================================

The first cal run started from an operating point at code 000000 with DONE
high, and the core took about 50 ns to reach the reset code 100000 after the
transient began. The offset before calibration, taken just before CAL_EN,
would have caught the tail of that step.

d_cosim holds every output at 0 until Icarus first runs, and the operating
point is solved before that. The d_cosim shell now sends the MSB inverted and
the bench drives D5 through a kit inverter, so the operating point sits at
code 100000 with comp_clk, done and sat low. The product logic is unchanged.
