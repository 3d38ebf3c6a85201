Supply rejection lost in the well of M6
=======================================

M6 of fb_amp holds VBPF, the gate of the SRC follower's source M1, to VDD,
so that the source-gate voltage of M1 stays constant while VDD moves. M6 is
a pfet with its drain, source and n-well on VBPF. The extraction has 97 fF
from VBPF to VSS, nearly all of it the junction of that n-well (about 770
um2), against about 5 pF from VBPF to VDD through M6's gate. The schematic
has no such capacitance, because the pfet model does not include the well
junction. Above the corner of the VBPF filter about 2 % of a supply step
therefore reaches the source-gate voltage of M1, FS moves with it, and the
replica no longer cancels it at the feedback pair.

The supply bench at tt gives the figures below on the extracted core and on
the schematic netlists.

====================== ============= ============
Figure                 Extraction    Schematic
====================== ============= ============
psrr_db                36.6 dB       48.7 dB
fb_supply_db           -31.5 dB      -49.3 dB
supply_db              -19.4 dB      -31.5 dB
====================== ============= ============

The psrr row (at least 40 dB) is missed on the extraction. ngspice runs of
copies of the tt supply deck with the extracted netlist edited confirm the
cause. Without the 97 fF from VBPF to VSS psrr_db is 49.9 dB, while
removing the parasitics of RP or of FOLLOWER instead moves it by less than
0.7 dB. Because the ratio of the well junction to the gate capacitance is
fixed by the device type, a larger M6 does not help, and the layout cannot
remove the junction.

The fix belongs to the schematics, which must carry the capacitance and
restore the balance. Adding 100, 200 or 300 fF from RP to VDD to the
extracted netlist gave psrr_db of 45.6, 46.3 and 37.1 dB at tt, so C1 of
fb_replica at about twice its area (14 x 14 um) would restore the row at tt.
A VBPF capacitor without a well, such as a cap_mim_m3_1 with its bottom
plate on VDD, would remove the cause instead. Either must be checked at
every corner and crossing on the extraction.

fb_amp now holds VBPF with C2, a cap_mim_m3_1 of 32 x 32 um with its bottom
plate on VDD, and the layout draws R8 in an n-well on VDD. The extracted
VBPF has 4.2 fF to VSS, and psrr_db on the extraction is 52.7, 48.5 and
53.3 dB at tt, ss_cold and ff_hot (see balun_core layout, section 3).
