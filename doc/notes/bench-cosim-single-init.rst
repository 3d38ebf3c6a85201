One d_cosim start a deck
========================

The first startup deck solved a settled operating point with `op` and then
ran the power-up transient. The transient failed with "mismatched
XSPICE/co-simulator input counts: 4/0", because Icarus is loaded once for
the run and cannot be initialised a second time.

The startup deck now runs a single transient. A twin of the analog path
(bias_mirror, rdac6 at the reset code and balun_core), powered from the
first instant, gives the settled values of VBN, VBC, VBP and FB in the same
run, and measure.py fails the run if the twin moves by more than 0.2 mV.
The twin has its own mismatch draw, so the startup row is run at the three
corners without mismatch samples.
