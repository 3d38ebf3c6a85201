Lone via pad under the metal3 area
==================================

RD leaves its head in the RF array towards the west in metal2, but the first
layout dropped the same via stack on it as on FBB, FBO and VBF, which go down
in metal3. The metal3 pad of that via2 stood alone, 0.37 um square, and
failed the 0.24 um2 minimum area of metal3 (m3.6 in KLayout, met3.6 in
Magic).

The RD head now has a via1 only.
