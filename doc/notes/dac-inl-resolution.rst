INL resolution of the DAC testbench
===================================

The dac testbench drives rdac6's code through kit buffers, solves an
operating point at each of the 64 codes, and loads VDAC with the gate of a
kit nfet of the NMOS replica's size. Its rows hold the largest DNL magnitude
to 0.5 LSB and allow no code-to-code step at or below zero.

An ngspice control variable keeps six significant digits, which is 10 uV at
1.2 V (0.005 LSB). Carried in a variable from one operating point to the
next, VDAC would quantise INL and DNL in those steps. The testbench instead
carries each code's deviation from its ideal tap, VREFL + k (VREFH - VREFL)/64,
in nanovolts, and forms INL against the ideal taps, DNL and the smallest
step from the deviations.

With the default reltol the operating points settle with errors of a few
microvolts. At tt the testbench then read a DNL of 0.0012 LSB and 2.6 uV
between VDAC and the selected tap, against 1e-5 LSB and 0.05 uV with reltol
1e-7 and vntol 1e-12, which the testbench now sets.

The figures at the three corners are given below, with VREFL 1.13 V and
VREFH 1.27 V (LSB 2.1875 mV). VDAC runs from 1.1300 to 1.2678 V at every
corner.

============================== ========= ========= =========
Figure                         tt        ss_cold   ff_hot
============================== ========= ========= =========
Smallest step (LSB)            0.99999   0.99999   0.99987
Largest DNL magnitude (LSB)    9.75e-6   8.38e-6   1.34e-4
Largest INL magnitude (LSB)    1.65e-4   1.65e-4   2.22e-3
Steps at or below zero         0         0         0
VDAC against its tap (uV)      0.048     0.11      0.26
============================== ========= ========= =========

A run at ff_hot with D1 and D0 swapped at the DAC reported 16 steps at or
below zero and a DNL of 2.0 LSB.
