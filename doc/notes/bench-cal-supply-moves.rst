Supply moves in the calibration bench
=====================================

The cal bench moves the macro supply after the offset window, with the code
held, to read the offset at the ends of the supply range. The first version
held each end for 250 ns and stopped at 2.5 us at tt, against 2.0 us before,
and the run keeps the 0.5 ns step of the calibration to its end. There are
21 cal runs a corner in a sign-off run, and only the nominal one needs the
moves.

The output settles within about 100 ns of the end of a ramp (0.014 mV from
its final value 100 ns after the 180 mV step at ss_cold), so each end is
now held for 160 ns and read over its last 50 ns, and the first move starts
8 ns after the offset window. The run stops at 2.28 us at tt and 2.07 us at
the other corners. Timed one run at a time on one core at tt, a run takes
25.2 and 28.0 s of CPU against 20.7 and 21.5 s for the deck without the
moves.

The calibration figures did not change at any of the three corners. They
still come from the first 2 us, and the logic threshold is now half the
logic supply, which does not move, rather than half the macro supply at the
end of the run.
