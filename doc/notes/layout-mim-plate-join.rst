Bottom plates of C1 and C2
==========================

C1 and C2 of main_pair sit side by side over M16 with their bottom plates
0.94 um apart. The first drawing joined the plates with a metal3 bar 1 um
shorter than the plates at each end. KLayout reported the two notches left
at the ends as bottom-plate spacings under 1.2 um (capm.2b), and Magic
reported 12 spacings under 1.34 um between capm and metal3 (capm.11) along
the bar.

The bar now covers the full height of the plates, so the two plates are
drawn as one.
