Loop fit pulled by the points near the crossover
================================================

The loop gain was first fitted as a straight line in 1/T against frequency,
which is linear in 1/t0 and 1/(t0 f_loop). The points near the crossover,
where 1/T is largest, set the fit, and t0 came out as 2.25 against 2.16 at
100 kHz, with f_loop at 74 MHz.

The fit now minimises the complex logarithm of the ratio of model to
measured loop gain below the crossover, so every point counts by its
relative error. t0 is then 2.20 and f_loop 75 MHz at tt, and the boost
(1 + 2T)/(1 + T) agrees with the measured loop within 0.02 dB at 10 MHz.
