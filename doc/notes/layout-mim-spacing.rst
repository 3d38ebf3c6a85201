CG too close to the exits of RF
===============================

CG sits over the RF array, whose nets run in metal1 and metal2 under it. The
first layout put the bottom plate 0.4 um above the metal3 pads where FBB,
FBO, X and RD leave the lower heads of the array. KLayout reported 12
spacings under 1.2 um between the bottom plate and other metal3
(capm.2b_a), and Magic 56 under 1.34 um between capm and unrelated metal3
(capm.11).

The capacitor now sits 0.9 um higher, with capm at least 1.34 um from every
exit pad. The metal3 tab that joins the bottom plate to the VDD rail is on
the plate's own net, so it may come closer.
