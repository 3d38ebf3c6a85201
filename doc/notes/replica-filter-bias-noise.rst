RP filter and the bias noise
============================

fb_replica filters RP with 1.42 MOhm and 9.3 pF (12 kHz) once CAL_DONE is
high. This removes the noise of rdac6 and of the replica devices at 1 MHz,
from 19.4 to 1.8 nV/rtHz input-referred at tt, and what is left is the
resistor's own noise. The total input noise did not fall with it, because a
new contributor appeared in bias_mirror.

VBP sets the current of the SRC follower in fb_amp and of the PMOS replica
follower, and VBN that of the main tail and of the replica sink. Noise on
either line moved FS and RP by the same amount, and the feedback pair, which
compares the two, rejected it. With RP filtered, the replica's copy of that
noise no longer reaches the feedback pair at 1 MHz, and the noise of the
VBP leg (MNVBP and MPVBP) and of the VBN reference now reaches the input
through FS and the main tail alone.

The table gives the input-referred noise at 1 MHz at tt on the schematic
netlists with the present sizes, without and with the filter.

============================= ============== ==============
Contributor (nV/rtHz)         RP unfiltered  RP filtered
============================= ============== ==============
fb_replica and rdac6          19.4           1.8
bias_mirror                   0.5            20.3
main_pair                     9.1            9.1
fb_amp                        34.0           34.9
Total                         40.2           41.5
============================= ============== ==============

At ss_cold and ff_hot the filtered totals are 38.5 and 44.5 nV/rtHz, with
bias_mirror at 18.1 and 22.0. The filter pays only once VBP is quiet at
1 MHz on its own, either through larger and longer devices in the VBP leg of
bias_mirror or through a low-pass filter on VBP where fb_amp's SRC follower
takes it, with its resistor bypassed until CAL_DONE like the RP filter. With
bias_mirror's contribution removed, the filtered total at tt would be
36.2 nV/rtHz.
