Headroom figures lost in the extraction
=======================================

The ac bench took each headroom figure from device probes inside the core
(drain-source and saturation voltage of main_pair M3 and M4 and of fb_amp
M1, M3, M4 and M5). Once balun_core has a layout key the core is simulated
from its extraction, which is flat with one device a finger and renumbered
devices. Those probes then name no device and void every ac run, so gain,
boost, bandwidth and phase are lost with the headroom.

Each of the six devices is now repeated on the bench as the same kit device
with the schematic's W, L, finger count and junction areas. Ideal VCVS copy
the core's node voltages onto its terminals, so the copy loads nothing, and
its own drain-source voltage minus its saturation voltage is the figure. The
core nets are probed as in the schematic (SRC, TAIL, FS, FT, FBB, RP and
VBF), which the layout must label. A net missing from the extraction leaves
a VCVS input floating, and the operating point then fails and voids the run.

On the schematic the copies give the same six figures as the device probes
to the five digits printed, at tt, ss_cold and ff_hot. The least headroom is
that of the lower main tail device at every corner (56.7, 68.5 and 38.0 mV).
The copies do not follow a resize of the core by themselves, so a unit test
compares each copy's parameters with its schematic device.
