VBP filter pulled towards VSS by its own parasitics
===================================================

At 1 MHz the filtered VBPF must follow VDD, or M1's source-gate voltage
carries the supply step into FS. After the filter moved to 2 pF and
2.1 MOhm for the start-up, the supply rejection at 1 MHz fell from 48.7,
50.3 and 46.5 dB to 33.2 dB at ss_cold: the resistor's capacitance to its
body, which was on VSS, and the n-well of the pfet capacitor both tied VBPF
to VSS against 2 pF to VDD.

The capacitor is now a MIM (C2, 32 x 32 um, bottom plate on VDD) and the
resistor's body terminal is VDD, so its capacitance returns to the supply
(the layout draws the units over an n-well tied to VDD). The supply bench
gives 47.0, 52.5 and 46.1 dB on the schematic, and the cal bench's offset
with the supply moved 9.0, 5.2 and 11.7 mV at tt, ss_cold and ff_hot.
