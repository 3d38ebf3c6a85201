Tail reference amplifier stuck in its off state
================================================

The first amplifier that held X at the reference midpoint was a
five-transistor OTA: an NMOS pair with X on the diode side of a PMOS mirror,
its output on the gates of MR and the tail. The operating point came out
with X at 1.76 V, G at 0.63 V and no tail current, and the feedback pair
hung at the supply.

With MR off, X sits near VDD, and the input device on X then has its source
one VGS below it while its drain is held one PMOS VSG (1.17 V at 10 uA for
an 8/2 load) below VDD. The device fell into triode with 10 mV across it,
the mirror copied nothing useful, and the state held. Every start-up passes
through it, because MR is off until the amplifier acts.

The amplifier is now a PMOS pair behind NMOS level-shift followers (see
core-tail-reference-headroom). With X high its follower output is high, the
pair steers the whole tail to G, and G rises. The operating point and a
start-up transient with the bench current arriving 200 ns late were checked
at tt, ss_cold and ff_hot.
