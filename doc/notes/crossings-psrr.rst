Supply rejection below 40 dB at three crossings
===============================================

The supply bench at the crossings of the ranges gave 39.1 dB at slow_hot
(ss, 1.71 V, 105 C), 27.9 dB at sf_cold (sf, 1.71 V, -40 C) and 39.6 dB at
fast_high_passives, against the project's own 40 dB row, which the sign-off
run holds at tt, ss_cold and ff_hot (``make crossings``, extracted core).

At sf_cold the SRC follower's current source M1 runs close to the edge of
saturation, so its current and with it FS move by 42 mV per volt of VDD,
against 11 to 17 at the sign-off corners. The replica's PMOS follower moves
by as much (55 mV per volt before the filter), but the 13 us filter on RP
passes only the fixed share that the 0.2 pF capacitor from RP to VDD sets,
28 mV per volt, and the difference reaches FB at 67 mV per volt.

The cancellation would hold at every crossing if the filter sat between the
NMOS replica follower and the PMOS one, so that the PMOS follower's supply
term reached RP unfiltered like FS's. That change moves the filter onto a
node that M7 drives with a higher impedance, and needs a new drawing of the
core, so it is not made in this release. The three crossings are listed as
kept misses in the crossings table.
