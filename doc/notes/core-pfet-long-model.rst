Long narrow pfet refused at ss and -40 C
========================================

The hold-off pull-up was first one pfet 0.42/20. At ss and -40 C the kit's
model for that size gives a negative Pclm, and ngspice stops with a fatal
BSIM4 parameter error in every analysis after the operating point, which
left the ac run of that corner empty.

The pull-up is now two 0.42/4 devices in series, which the model accepts at
every corner, and which still draw less than 1 uA while VBN is up.
