Held fit bent by the IN device's gate charge
============================================

With the new main pair the held fit, gm_rl / (1 + rl Y_load + j 2 pi f rl
cout), missed the held response by 23.8 % below 300 MHz at tt. It took cout
as 90 fF where the currents injected into the outputs give 27 fF, and gm_rl
2 % above the held gain at 1 MHz.

Divided by its output network, the held pair's transconductance rises by
1 % at 100 MHz while it lags by 5.6 degrees, which is a zero in the right
half plane near 1 GHz. The IN device's drain takes part of its gate charge
(cdg is -0.23 pF at the operating point), and cout was the only term that
could follow the lag. The pole and zero that the SRC capacitors put into the
held response are not seen: a fit that added them moved them out of the
band.

The held fit now has a third term, c_feed, so the held gain is (gm_rl - j 2
pi f rl c_feed) / (1 + rl Y_load + j 2 pi f rl cout), and the model feeds
c_feed dvIN/dt into the outputs. Its worst error below 200 MHz is 0.7 % at
the three corners, with c_feed of 276, 297 and 258 fF. Together with the
pair's ratio and the loop's pole pair, this takes the model's bandwidth at
tt from 117.3 MHz to 161.2 MHz. At tt, ss_cold and ff_hot it is 161.2, 147.5
and 173.3 MHz against 162.3, 142.9 and 178.1 MHz on the transistors. cout from this fit is 19 to 23 fF, below the 25 to 29 fF that the
injection gives. The fitted value is kept because it gives the closer
bandwidth. Taken from the injection, cout put the model's bandwidth 2.4 %
and 4.6 % low at tt and ff_hot when the bench's tables were refitted.
