VBP reference drain voltage
===========================

A plain diode-connected PMOS reference would sit at its own source-gate
voltage, 0.87 V at ff_hot to 1.16 V at ss_cold, while the follower sources
that copy VBP see 0.16 to 0.59 V. The output characteristic of the PMOS unit
at ss_cold gives 8.58 uA at 0.16 V against 9.83 uA at 1.0 V, so the copies
would carry up to 13 % less than the reference, outside the 10 % check.

MPVBPC now cascodes the reference pair, with its gate on PGATE, which sits
one RSTART drop and one source-gate voltage below VDD. The source-drain
voltage of MPVBP is then about the RSTART drop, 0.30 to 0.31 V at the three
corners, and the 4-unit source stays within -3.9 to +4.8 % over its drain
sweep.
