Model comparator overflowing in the logic bench
===============================================

The first deck of the logic bench stopped at the operating point with
"timestep too small", and the decision node of cal_comparator read nan.
The comparator's decision is VDD / (1 + exp(-V / v_sense)) with v_sense at
50 uV, so exp() overflows once the filtered input passes about 35 mV. The
output is then still 0 or VDD, but its derivative is inf / inf. The residues
of the logic bench reach 0.87 V at the reset code.

The model now clamps the argument of exp() to plus or minus 40, which is
0 or VDD within 1e-17 of the swing. An operating point of the comparator
alone gives a clean decision from -0.87 V to +0.87 V of input, and 20 uV
of input gives 60 % of the swing. The logic bench runs the
comparator with its default v_sense.
