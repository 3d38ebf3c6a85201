Metal3 pad of the RP drop to C1 of fb_replica
=============================================

C1 of fb_replica takes RP from the metal2 strap of M16 through a via2 and a
via3 stacked on one point. Their metal3 pads, 0.37 and 0.4 um square, stood
alone, and KLayout reported one metal3 area under 0.24 um2 (m3.6) and Magic
three (met3.6).

The stack now has a metal3 pad of 0.5 um square.
