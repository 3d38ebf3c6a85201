Replica follower in a different model bin
=========================================

The first replica follower was drawn at W 6.4, nf 2 against a main-pair
device of W 20, nf 4, so its fingers were 3.2 um wide against 5 um. Its
gate-source voltage differed from the main pair's by +17 mV at ss_cold and
-8 mV at ff_hot, part of which came from body effect (VDAC is not at 1.2 V
there) and part from the model bins.

The kit's nfet_01v8 is binned in width at 1, 3, 5 and 7 um, and the corner
files shift each bin differently. With the kit's compatibility mode
(ngbehavior=hsa) ngspice picks the bin from the finger width. Without it the
bin comes from the total width while the parameters are evaluated at the
finger width, so a device such as W 25, nf 25 carries 21 % more current than
25 single 1 um devices, and W 6.4, nf 8 fails the BSIM4 parameter check.

The main pair is now W 25, nf 3 (8.3 um fingers) and the replica W 8, nf 1,
both in the 7 um bin at the same density. Every other device of the core
also has fingers of 8 um or more, so the results are the same in either
mode. The remaining difference of the two gate-source voltages is body
effect, which the replica gain (0.83) already counts.
