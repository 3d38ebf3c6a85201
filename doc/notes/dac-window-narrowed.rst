Reference window narrowed to 70 mV
==================================

The first release needed a 140 mV window (VREFL 1.13 V, VREFH 1.27 V),
because the DAC null followed the supply and resistor term of FBO and moved
by 54 mV over corners, crossings and mismatch (core-null-window). With FBO
held at the reference midpoint the null moved only between 1.188 and
1.197 V over tt, ss_cold, ff_hot and the crossings in .ac runs of the core
schematic, and 20 mismatch samples at each corner left the SAR on codes 25
to 33 of the 140 mV window (``signoff sim signoff/rusty_splitter.toml cal
--schematic``, sigma 1.9 codes, 4.2 mV at VDAC).

The window is now 1.165 to 1.235 V, symmetric about the input common mode
so that the midpoint that the tail reference follows stays at 1.2 V. One
step is half as large (6.2 mV at the output at tt), and the same 60 samples
end on codes 20 to 38 with the worst offset after calibration at 10.4 mV
against 18.4 mV before. The codes stay inside 4 to 59 with 16 codes to
spare at each end.
