Model boost too high with the larger IN device
==============================================

After the main pair's IN device grew to 72/1.78 (eight times the gate area
of the FBI device, 32/0.5, at the same current), the model bench on the
schematic gave gain_error_db = 0.514 at tt (transistors 16.67 dB, model
17.18 dB) and 0.534 at ff_hot. The model's boost was 4.56 dB against 4.22 dB
measured as the ratio of the closed loop to the held pair.

The model held the second gate at -T/(1+T) of the input, which is right only
for equal transconductances. SRC carries (gm1 vIN + gm2 vFBI)/(gm1 + gm2),
so the loop holds FBI at -(gm1/gm2) T/(1+T) of the input, and at tt the
operating point gives gm1 = 1.56 mS against gm2 = 1.77 mS.

The model now weighs the two gates at SRC by ratio, fitted from the closed
loop over the held pair at 1 MHz with the measured return ratio. It is
0.907, 0.925 and 0.904 at tt, ss_cold and ff_hot, a little above gm1/gm2
(0.88 at tt) because the body effect of both devices also loads SRC. The
model's boost then agrees with the transistors' within 0.001 dB and
gain_error_db is 0.003, 0.006 and 0.001 dB
(``signoff sim signoff/rusty_splitter.toml model --corner tt --schematic``).
