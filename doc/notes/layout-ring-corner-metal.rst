Metal on the kit's tap rings
============================

The first layout asked the transistor generators for a metal1 ring over
their tap rings (viagl, viagr, viagt and viagb at 100). KLayout reported 88
metal1 widths under 0.14 um and 84 mcon spacings under 0.19 um, and Magic 42
and 88, all at ring corners: the generator ends each side's metal and mcon at
the corner with a notch of 0.06 um. Where the rings of the three cascode
islands overlap, metal1 spacing failed as well.

The generators now draw their rings in local interconnect only, and the
script adds mcon and metal1 on the two vertical sides of every ring, with the
mcon stopping 0.4 um short of the corners. The resistor arrays get the same
ring from the kit's ring routine. Every tie to a ring lands on a vertical
side.
