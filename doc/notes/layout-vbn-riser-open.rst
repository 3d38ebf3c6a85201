VBN riser beside the end of its strap
=====================================

VBN reaches MSX, MSR and MK in the reference column from the gate strap of
the lower main tail row, through a metal3 riser down to a metal2 run along
the bottom edge. The riser was placed 11.5 um right of the row's centre, but
the last finger of that row is a dummy on VSS, so the VBN strap ended 0.6 um
short of it. LVS found the gates of MSX, MSR and MK on a net of their own,
and port VBN three nfet_01v8 gates short.

The gate strap now reaches the riser's x, as every strap does where a riser
lands on it.
