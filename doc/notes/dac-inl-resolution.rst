INL resolution of the DAC testbench
===================================

The first static runs of rdac6 reported INL and switch leakage quantised in
steps of 10 uV (0.005 LSB), because ngspice echo prints six significant
digits, which is 10 uV at 1.2 V. With the digits fixed, ss_cold still showed
5.8 uV of leakage where there is none to speak of, because the default
reltol lets node voltages settle with errors of a few microvolts.

The testbench now prints each code's deviation from its ideal tap in
nanovolts and runs the leakage check with reltol 1e-7. The ss_cold leakage
then reads below 0.01 uV and the ff_hot leakage 0.23 uV.
