Tail reference amplifier without headroom at 1.71 V and -40 C
=============================================================

With the NMOS-input OTA and a wide PMOS mirror (40/0.5), X moved 31 mV per
volt of VDD at ss_cold against 9 at tt, and the supply rejection at 1 MHz
fell to 33 dB. The input device on X had only 0.13 V from drain to source.
The margin is VDD - VSG(PMOS load) - (VCM - VGS(input)), which is 0.16 V at
1.71 V and -40 C with the kit's pfet threshold near 1.1 V, so no sizing of
that topology works there.

The amplifier now shifts X and the reference midpoint down by one NMOS VGS
(MFX against MFH and MFL, 10/2 and two 5/2 on 20/1 sinks from VBN) and
compares them with a PMOS pair (30/0.5) on a 20 uA VBP tail into a 3/3 NMOS
mirror. The shifted inputs sit at 0.36 to 0.53 V, the PMOS tail keeps at
least 85 mV at sf, 1.71 V, -40 C, and X moves 0.4 to 4 mV per volt at DC
over the corners. Long followers (L 2) keep the averaging of VREFH and VREFL
in strong inversion, so X sits within 15 mV of their midpoint.
