Model without the offset sense load
===================================

Loaded as a user loads the macro's view, with the 250 fF sampler alone on
each output, the model's conversion gain at 10 MHz was 0.518, 0.663 and
0.380 dB above the transistors at tt, ss_cold and ff_hot, against the 0.5 dB
limit of the model agreement. The model bench had hung the schematic
cal_filter and strongarm on the model's outputs beside the sampler, so the
row read 0.002 to 0.006 dB and the miss was not seen.

Inside the macro each output also drives cal_filter, a 13.7 kOhm
res_high_po into a 0.58 pF MIM capacitor with the comparator's input on
it. Near 10 MHz that branch takes about a tenth of the output current.
rl, cout and gm_rl are fitted with the load taken out, and neither module of
the model put it back, since cal_comparator senses P and N without drawing
current.

rusty_splitter now ends each output in r_sense in series with c_sense as
well as rl and cout, and cal_comparator's tau is r_sense c_sense. The model
bench fits both from its load-alone run below 50 MHz, with the sampler taken
out, and simulates the model with the sampler alone. With a fit band up to
200 MHz the resistor's own 1 fF at the output end took c_sense 1.6 % low
and the gain error at tt to 0.014 dB. ``signoff sim
signoff/rusty_splitter.toml model`` at the three corners now gives a gain
error of 0.003, 0.007 and 0.002 dB, with r_sense of 13.67, 14.89 and
12.40 kOhm and c_sense of 707, 784 and 634 fF.
