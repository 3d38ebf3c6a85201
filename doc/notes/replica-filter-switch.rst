Opening the RP filter switch
============================

The RP filter's resistor (R4A to R4L) is bypassed by M12 while CAL_DONE is
low. In the first cut M12's gate was CAL_DONE itself. sar_cal sets the final
code on the same clock edge that raises CAL_DONE, so when the last trial bit
was cleared RP was cut off before it could follow. At tt RP stayed 2.0 mV
above the follower output, about 14 mV at the core outputs, and crept back
with the filter's time constant of microseconds. The offset after
calibration was then one code off for the whole of the time it is read.

M12's gate (net SWITCH) is now charged by M14, a 0.42/6 PFET of about
1 uA, into M17 and M12's own gate, and M15 resets it while CAL_DONE is low.
M12 stays on while the final code settles and opens when SWITCH passes
about 0.45 V, 137 to 258 ns after CAL_DONE rises over the corners and the
two crossings run. Because SWITCH rises slowly, most of M12's channel charge
flows back to the follower output. What remains is the overlap charge of
the rest of the ramp, which left -1.8 to -2.8 mV at the outputs with a
16 um switch on 10 pF. M13, a 4.5/0.15 dummy on RP that x2 turns on when
SWITCH crosses the inverter threshold, takes that charge back.

The table gives the output offset change when the switch opens (output
0.8 to 1.0 us after CAL_DONE against 80 to 110 ns after it), from the
calibration transient on the schematic netlists.

=============== ============== ==================== ==================
Condition       Step (mV)      Switch opens (ns)    Settled to 0.1 mV
=============== ============== ==================== ==================
tt              -0.04          191                  519 ns
ss_cold         -0.27          258                  629 ns
ff_hot          +0.04          146                  451 ns
slow_hot        -0.05          257                  683 ns
fast_cold       -0.27          137                  379 ns
=============== ============== ==================== ==================

The offset after calibration must therefore be read from 0.8 us after
CAL_DONE rises or later. Read 100 to 200 ns after it, as before, it is the
offset with the switch still closed, which differs from the final one by the
step above.
