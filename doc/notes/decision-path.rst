Decision path: cal_filter, strongarm and sar_cal
================================================

1 Design
--------

The calibration reads the core output through cal_filter, a res_high_po in
series with each output and a cap_mim_m3_1 from FP and FN to VSS. With the
core's 3 kOhm and the comparator input the time constant is 14.4 ns at tt and
17.0 ns at ss_cold, so a trial code settles for about six time constants
before the comparator fires.

strongarm is a StrongARM latch with an NMOS input pair on FP and FN, an NMOS
tail clocked from a local kit clock buffer, cross-coupled inverters and four
PMOS reset switches on the outputs and the inner nodes. It resets while CLK
is low and draws only leakage then. Each output drives a kit buf_1, and the
two buffers set and reset a latch of two kit nand2_1 cells, which holds the
decision while the comparator resets. DECISION is the latch output through a
third buf_1 and is high when FP was above FN at the rising edge of CLK.

The tail is deliberately weak (W/L 2/1). It keeps the 64 um2 input devices
near weak inversion, so the pair gains 7 to 10 before the cross-coupled NMOS
turn on, and their mismatch is divided by that gain.

sar_cal synchronises cal_en in two flip-flops and starts on its rise. One
start cycle is followed by six bits, MSB first, two cycles each: the trial
code is applied on one edge, comp_clk rises on the next, and on the edge
after that the decision is read, comp_clk falls, the bit is kept when
DECISION is high and the next trial is applied. done rises with the last
decision, 16 edges after cal_en rises. done and sat then hold, comp_clk stays
low and the code is held until the next rise of cal_en or a reset. A rise of
cal_en during a search restarts it.

2 Ports
-------

The subcircuits are netlisted with the ports below, in this order.

========== ============ ========= ===============================================
Block      Port         Direction Function
========== ============ ========= ===============================================
cal_filter OUTP, OUTN   input     core outputs
cal_filter FP, FN       output    filtered outputs to the comparator
cal_filter VSS          supply    capacitor bottom plates, resistor substrate
strongarm  VDD, VSS     supply
strongarm  FP, FN       input     common mode 1.2 to 1.6 V
strongarm  CLK          input     full swing, from a kit buffer
strongarm  DECISION     output    kit buf_1, high when FP > FN at the CLK rise
========== ============ ========= ===============================================

The RTL ports of sar_cal are listed below.

========== ========= ============================================================
Port       Direction Function
========== ========= ============================================================
clk        input     10 MHz calibration clock
rst_n      input     asynchronous reset, low active
cal_en     input     a rise starts a calibration
decision   input     comparator DECISION through a kit buffer
code[5:0]  output    DAC code D5..D0, 100000 after reset
comp_clk   output    comparator clock, high for one cycle per bit
done       output    high from the last decision until the next start or reset
sat        output    set with done when the final code is 0 or 63
========== ========= ============================================================

3 Devices
---------

The device sizes and the reason for each are listed below.

============== ================================ ==========================================
Device         Size                             Reason
============== ================================ ==========================================
R1, R2         res_high_po W 0.69, L 28         13.7 kOhm at tt, sets tau with C1, C2
C1, C2         cap_mim_m3_1 17 x 17 um          0.58 pF, tau and kickback charge
M1, M2         nfet_01v8 W 64, L 1, nf 8        64 um2: pair offset 1.8 mV at 3 sigma
M11            nfet_01v8 W 2, L 1               weak tail, pre-gain near weak inversion
M3, M4         nfet_01v8 W 4, L 0.5, nf 2       latch, offset divided by the pre-gain
M5, M6         pfet_01v8 W 2, L 0.5, nf 2       regeneration only
M7 to M10      pfet_01v8 W 1, L 0.15            reset of outputs and inner nodes
xclk           sky130_fd_sc_hd__clkbuf_4        local clock edges
xset, xreset   sky130_fd_sc_hd__buf_1           equal output load in either latch state
xhold1, xhold2 sky130_fd_sc_hd__nand2_1         hold latch
xout           sky130_fd_sc_hd__buf_1           DECISION drive
CW*            2 to 5 fF                        wire estimate
============== ================================ ==========================================

4 Performance
-------------

The figures below are from the schematic netlists. The offset is
benches/comparator_offset.sp with seeds 1 to 20 at each corner (and seeds 21
to 60 as a check of the spread). Delay runs step the input from -10 mV to
+0.2 mV (and the mirror case) when CLK falls, as the SAR does, and measure
from the CLK pin to DECISION at the next rising edge, with no mismatch.

========================================== ======= ======= =======
Figure                                     tt      ss_cold ff_hot
========================================== ======= ======= =======
offset mean, 20 seeds (mV)                 -0.05   -0.04   -0.06
offset sigma, 20 seeds (mV)                0.54    0.50    0.58
offset 3 sigma, 20 seeds (mV)              1.61    1.51    1.73
offset 3 sigma, 60 seeds (mV)              2.13    2.04    2.26
delay at 0.2 mV after an opposite decision 3.8 ns  4.2 ns  3.7 ns
filter tau with the 3 kOhm source          14.4 ns 17.0 ns 12.2 ns
strongarm supply current, CLK low          0.06 nA 0.05 nA 2.9 nA
========================================== ======= ======= =======

The offset row of the specification's budget is 3.5 mV at 3 sigma. Decisions
after an opposite decision are correct at every corner with 0.2 mV of
overdrive, so kickback and filter memory stay below that. The same runs at
input common modes of 1.2 and 1.6 V decide correctly at every corner, with
delays of 3.3 to 5.2 ns (the longest at ss_cold and 1.6 V).

5 Logic in ngspice
------------------

sar_cal runs in ngspice through d_cosim and Icarus. The shell
rtl/sar_cal_cosim.sv packs the inputs as din[3:0] = {decision, cal_en,
rst_n, clk} and the outputs as dout[8:0] = {sat, done, comp_clk, code[5:0]}.
d_cosim takes vector bits MSB first. The build is:

.. code-block:: sh

   iverilog -g2012 -o build/rtl/sar_cal_cosim.vvp -s sar_cal_cosim \
     rtl/sar_cal_cosim.sv rtl/sar_cal.sv

The instance and bridges are:

.. code-block:: spice

   AIN  [ decision cal_en rst_n clk ] [ d_dec d_en d_rst d_clk ] bridge_in
   ASAR [ d_dec d_en d_rst d_clk ]
   +    [ d_sat d_done d_cclk d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 ] sar_logic
   AOUT [ d_sat d_done d_cclk d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 ]
   +    [ a_sat a_done a_cclk a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 ] bridge_out
   .model sar_logic  d_cosim simulation="ivlng" sim_args=["build/rtl/sar_cal_cosim.vvp"]
   .model bridge_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
   +                 rise_delay=100p fall_delay=100p)
   .model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
   +                 input_load=1f t_rise=100p t_fall=100p)

in_low must equal in_high. A band between them makes the bridge output
unknown on every edge, and Icarus then sees two rising edges of clk per clock
period. Kit buffers follow every bridge output that drives an analog block
(code to rdac6, comp_clk to strongarm).

A loop of this logic around strongarm, cal_filter and a behavioural stand-in
of the core (one 13 mV step a code) converged to the expected code 37 at all
three corners, to 0 and 63 with sat set at tt, and raised done 1.53 us after
cal_en. A 2 us run takes about 5 s of CPU.

6 Testbench
-----------

tests/rtl/sar_cal_tb.sv checks reset values, unknown outputs, the cycle count,
six comparisons a search, the final code and sat for every target code and
for a comparator that never keeps a bit, the hold after done, and an
asynchronous reset in the middle of a search. It prints failures = N and
exits non-zero on any failure.

.. code-block:: sh

   iverilog -g2012 -o build/rtl/sar_cal_tb.vvp -s sar_cal_tb \
     tests/rtl/sar_cal_tb.sv rtl/sar_cal.sv
   vvp -n build/rtl/sar_cal_tb.vvp
