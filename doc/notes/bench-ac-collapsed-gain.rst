Bandwidth search on a collapsed gain
====================================

With the planted short feedback load the core's gain fell to -44 dB and
stayed flat, the -3 dB search of the ac bench found no crossing, and the
whole run was void, so gain and boost were not reported either.

When the gain never falls 3 dB inside the sweep, the bench now reports the
end of the sweep (2 GHz) as the bandwidth, a lower bound, and prints a note.
The gain and boost rows then judge the broken circuit.
