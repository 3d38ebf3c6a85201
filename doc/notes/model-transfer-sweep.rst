Slow DC sweep of the held pair
==============================

The held pair's transfer was first swept over 600 mV in 5 mV steps in the
same deck as the closed loop, the filters and the comparators. Every point
of the sweep fell back to gmin stepping, and under the init file's
ngbehavior=hsa each point took more than a second, so the sweep alone took
2.5 minutes at tt. Iteration limits of 500 did not help, nor did a separate
source for the held input.

The tanh is fitted within 100 mV of the pair's balance point, where the
trim range and the 200 mVpp tone keep it, so the sweep now covers 300 mV
in 10 mV steps (21 points inside the fit window) and takes about 40 s.
