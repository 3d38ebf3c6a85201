Replica filter takes away the supply cancellation
=================================================

The replica chain gives RP the same level shifts as the signal path gives
FS, so a supply change that moves FS (the SRC follower's current source M1
and the main pair change their currents with their drain voltages) moves RP
by nearly as much, and the feedback pair sees little of it. With the 13 us
filter on RP the replica's share is gone at 1 MHz: RP moved 0.6 mV per volt
of VDD against 7 mV at FS, FB moved 34 to 48 mV per volt, and the supply
rejection at 1 MHz fell to 34.1 and 30.8 dB at tt and ss_cold (``signoff
sim signoff/rusty_splitter.toml supply --schematic``).

A MIM capacitor of 0.2 pF from RP to VDD (C1 of fb_replica, 1/46 of the
filter capacitor) now gives RP at 1 MHz the supply step it had before the
filter. Sizes of 8.2, 9.5, 10 and 10.5 um were tried in operating-point and
.ac runs of the core, and 10 um leaves FB within 9 mV per volt at tt,
ss_cold and ff_hot. The supply bench then gives 48.7, 50.3 and 46.5 dB on
the schematic.
