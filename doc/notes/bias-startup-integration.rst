Start-up settling and trapezoidal drift
=======================================

The first start-up runs failed the 1 % settling check at ff_hot: the 4-unit
PMOS current was still moving 1.4 us after the bench current arrived, by
about 0.5 % between 0.5 and 1.6 us, while VBP stayed within a microvolt. The
drift is an artefact of trapezoidal integration, since no node of the
circuit moved enough to explain it.

The start-up testbench now sets the Gear method. The same run then holds the
current constant to 0.01 % from 1 us on, and the slowest output settles
143 ns after the bench current starts at ff_hot.
