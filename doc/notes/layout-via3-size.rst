Top plate of CG left open by a small via3
=========================================

The top plate of CG leaves in metal4 to the G track, which comes down in
metal3. The first layout painted via3 at the size of its cut, 0.2 um square.
In Magic a contact layer is the cut together with its enclosure, and the
smallest via3 is 0.32 um square, so no cut was written and LVS found the top
plate on a net of its own. With a 0.32 um via3, KLayout and Magic then
reported metal4 short of its enclosure (m4.3, met4.3), because the metal4
line ended at the centre of the via.

via3 is now 0.32 um square inside 0.4 um squares of metal3 and metal4.
