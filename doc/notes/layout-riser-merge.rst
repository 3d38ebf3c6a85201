VDD riser merged with the FBB riser
===================================

The VDD rail along the lower heads of RL and RF is fed from the VDD well of
the followers by a metal3 riser on one of its VDD stripes. The first layout
took the fourth VDD stripe, 0.155 um from the FBB riser that runs from R2B
down to the feedback pair, and the two metal3 lines merged. LVS found FBB on
VDD, both ends of R2 on VDD and one res_high_po fewer than the schematic.

The riser now takes the third VDD stripe, 1.4 um from FBB.
