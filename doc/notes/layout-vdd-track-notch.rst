Well tie of M14 on the VDD rail
===============================

The n-well ring of M14 was tied to the VDD track at the height of the row,
0.4 um above the VDD rail along the lower heads of RF, which ends on the same
track. The two metal2 lines and their via2 pads left a notch there, and
KLayout reported a metal2 width under 0.14 um (m2.1) and five spacings
(m2.2), Magic one width and 34 spacings (met2.1, met2.2).

The tie now leaves the ring 0.7 um higher, clear of the rail.
