Supply rejection at ss_cold lost to the neighbours of VBPF
==========================================================

The first drawing with C2 of fb_amp as a MIM kept the VBPF track between the
FOLLOWER and VBP tracks, and the VBPF run to the exits next to that of RP.
The supply bench on the extraction gave psrr_db of 58.2, 44.4 and 60.6 dB at
tt, ss_cold and ff_hot, against 47.0, 52.5 and 46.1 dB on the schematic
netlists. The row (at least 40 dB) was met, but ss_cold lay 8 dB below the
schematic.

Copies of the ss_cold supply deck were run in ngspice with the capacitors
from VBPF to one net removed from the extracted netlist. The table below
gives the result for each net.

=================== ============ ==========
Removed             Capacitance  psrr_db
=================== ============ ==========
nothing             0            44.4 dB
VBPF to FOLLOWER    4.88 fF      47.2 dB
VBPF to VSS         4.57 fF      47.1 dB
VBPF to xfb_FS      3.38 fF      46.3 dB
VBPF to xrep_RN     2.08 fF      45.5 dB
VBPF to RP          2.47 fF      45.3 dB
VBPF to VBP         6.35 fF      44.4 dB
VBPF to VDD         97.1 fF      43.9 dB
all of VBPF         122.7 fF     58.6 dB
=================== ============ ==========

A few femtofarads from VBPF to any node that does not follow the supply
matter against the 2 pF of C2, while coupling to VBP or VDD does no harm.

The VBPF track now runs between a VDD shield, tied to the VDD rail along RF,
and the VBP track, which is carried down beside it. The FOLLOWER track moved
over the edge of its own well, and the VBP run now lies between the runs of
VBPF and RP. VBPF's capacitance to FOLLOWER fell to 0.79 fF, to RP to 0.29
fF and to VSS to 4.19 fF, and psrr_db is 52.7, 48.5 and 53.3 dB at tt,
ss_cold and ff_hot.

The same method on the new extraction at ss_cold gives 52.4 dB without the
4.19 fF to VSS, 51.5 dB without the 3.38 fF to xfb_FS and 49.6 dB without
the 2.95 fF from the heads of R8 to VSS. The capacitance to xfb_FS sits at
the gates of M1 and the heads' share of VSS comes from the kit's extraction,
so neither was changed.
