Decision settling with a floating comparator tail
=================================================

At the fast_high_passives crossing (ff, 1.89 V, 105 C, high resistors and
capacitors) the cal bench gave a decision settling error of 1.01 mV against
the 1 mV of the decision_settling row. The error came at the third decision,
after an eight-code step of 120 mV at the output. The other crossings with
fast NMOS were next (0.75 mV at fs_cold), while slow_hot and sf_cold gave
0.36 and 0.37 mV.

The StrongARM's TAIL node floated while CLK was low. After each decision it
started near 1.09 V and crept towards its rest level of 1.28 V through the
input pair in subthreshold, so the gate charge of the pair kept moving and
fed current into the filter capacitors through the whole reset phase. That
current depends on the input, because the two devices carry different
currents, and it decays far more slowly than the filter itself.

M12, a 1/0.15 PFET like the reset devices of P and Q, now holds TAIL at VDD
while CLK is low. On identical decks the error fell from 1.04 to 0.76 mV at
fast_high_passives and from 0.76 to 0.61 mV at ss_cold, and the trim codes
did not change. The comparator offset at fast_high_passives stays at
0.98 mV sigma over 20 samples (0.99 mV before), and the ac bandwidth at
slow_hot stays at 116.9 MHz.

What remains is the filter's lag on the largest step and the kickback of
each evaluation, which reaches the outputs through the core's common-mode
loop. A shorter filter would remove most of it, but the filter also loads
the core outputs. A 0.69/20 resistor in place of 0.69/28 brought the error
to 0.24 mV and lowered the bandwidth at slow_hot from 116.9 to 95.3 MHz, so
the filter was left as it was.

The figures above come from ``signoff sim signoff/crossings/crossings.toml``
runs of the cal, comparator and ac benches on the schematic core (signoff
1.6c, 2026-12-24), on the working tree that was then committed as b619d30.
On the extracted core, doc/crossings.rst gives 0.78 mV at
fast_high_passives, the largest of the eight crossings.
