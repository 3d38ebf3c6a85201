Two-pole loop fit collapsed to one double pole
==============================================

After the SRC capacitors were added, the loop fit of the model bench gave
f_loop = f_loop2 = 136.76 MHz at tt with a worst error of 9.6 % below the
crossover. A fit with three real poles put two of them together at 149 MHz
and still missed by 2.1 %.

The capacitors bring the SRC pole down beside the FBO pole, and the two
interact into a pair with a quality factor slightly above 0.5 (0.52 at tt).
No product of real poles reaches that shape, so the fit ends on the edge
where the two real poles meet.

The loop gain is now written as a pole pair of natural frequency f_loop and
quality q_loop, and a real pole f_loop2, so coincident and complex poles
both lie inside the fit. A pair and a pole can describe three real poles in
more than one way, so the fit first takes the denominator as a cubic, whose
coefficients are unique, and factors it with the pair from the two lowest
poles, then refines the pair and the pole from there. At tt, ss_cold and
ff_hot it gives f_loop of 140.6, 138.0 and 148.1 MHz, q_loop of 0.521, 0.518
and 0.512, f_loop2 of 1396, 1363 and 1230 MHz, and a worst error of 0.62,
0.48 and 0.84 %.

The extraction of the core drawn before the SRC capacitors shows only two
poles below the crossover, and the first version of this fit sent
f_loop2 to 1.1e10 MHz, outside the bench's bounds. f_loop2 is now held
within 100 times the crossover, where it turns the phase at the crossover by
less than a degree, and on that extraction it stays at that limit.
