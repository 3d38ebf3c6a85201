VBC strap broken at the replica island
======================================

The cascode row is drawn as three islands, because the M8 replica units
between the two halves of M3 have source and drain nets of their own. Each
island got its own VBC strap over its own gates, 1.7 um from the next, and
only the left one reached the VBC port. LVS found 12 nfet_01v8 against 11,
with the gates of M8 and of the right half of M3 on two floating nets.

One VBC strap now runs over the top pad row of all three islands.
