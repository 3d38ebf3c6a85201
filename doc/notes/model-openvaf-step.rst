Code bits of the model read one low
===================================

The first model read each code bit as 0.5 + 0.5 tanh((V - 0.9 V) / 20 mV)
and summed the six weighted bits. A DC run of the compiled model gave an
output offset one code step away from the code that was applied: code 0
read as -1, code 32 as 31 and code 63 as 62. A two-bit test module showed
the same, while each bit alone was right, so OpenVAF lost the constant
term once two such expressions were added.

Each bit is now a logistic step, 1 / (1 + exp(-(V - 0.9 V) / 10 mV)), which
has no constant term. The same test gives codes 0, 1, 21, 32 and 63 for the
five patterns that failed, and the comparator's decision uses the same form.
