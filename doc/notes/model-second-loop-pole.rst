Model bandwidth short with one loop pole
========================================

With the loop gain fitted as t0 / (1 + j f / f_loop), the model bench met
model_agreement with 0.007 to 0.039 dB at 10 MHz, but the model's -3 dB
bandwidth was 114, 108 and 121 MHz against 127, 119 and 135 MHz on the
transistors at tt, ss_cold and ff_hot, and the loop fit's worst error was
20 to 22 % below the crossover. The measured T has more phase lag than one
pole gives at its magnitude (-59 degrees at 100 MHz where the fit gave -53),
and the held response with the measured T reproduced the transistors'
bandwidth, so the loop was the missing part.

The model now has a second loop pole, f_loop2, from the followers and the
SRC node. At tt the fit gives t0 = 2.16, f_loop = 90 MHz and f_loop2 =
524 MHz with a worst error of 1.7 %, and the model's bandwidth is 125.2 MHz
against 127.1 MHz, with the gain error at 10 MHz at 0.03 dB
(``signoff sim signoff/rusty_splitter.toml model --corner tt``).
