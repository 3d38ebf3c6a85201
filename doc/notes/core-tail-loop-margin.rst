Phase margin of the tail reference loop
=======================================

The loop that holds X closes through the level-shift followers, the PMOS
pair, the NMOS mirror, G, MR and the reference resistor. Without
compensation its return ratio (Tian's double injection at G) crossed 0 dB at
39 to 68 MHz with 30 to 46 degrees of margin, because the mirror's pole sits
near 40 MHz.

A 0.8 pF MIM capacitor from G to VDD sets the dominant pole and brings the
crossover to 23 to 44 MHz with 64 to 72 degrees over tt, ss_cold, ff_hot and
five crossings. Its plate is on VDD rather than VSS, so a supply step reaches
G at once, in the direction that the tail must follow, and the loop corrects
only the remainder. A capacitor to VSS of the same size left X moving 42 to
64 mV per volt at 1 MHz, and the one to VDD leaves 10 to 19.
