Fingers of 0.15 um
==================

The script placed every finger at a pitch of its length plus 0.29 um. For a
length of 0.15 um the kit's generator spaces the fingers 0.48 um apart, so
that a poly contact fits between them, and it puts the gate contacts of
neighbouring fingers on alternate sides. On the first drawing of M12 (four
fingers of 8/0.15) and M13, LVS found 15 pfet_01v8 against 14, with two of
M12's gates on a net of their own under the bottom pad row. Magic reported
50 diffusion spacings under 0.27 um between the islands and their ring and
46 metal1 spacings under 0.14 um at the gate straps, and the single bottom
pads of M7 (fb_amp), M13 and M15 fell under the 0.083 um2 minimum area of
metal1.

The pitch is now at least 0.48 um, M12's gates are strapped on both pad
rows, every pad row bar is at least 0.4 um long, and the strap pads of gates
closer than 0.7 um are drawn as one.
