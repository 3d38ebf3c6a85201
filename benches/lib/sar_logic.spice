* ----------------------------------------------------------------------------
* sar_logic.spice  sar_cal in d_cosim with bridges and kit drivers
* ----------------------------------------------------------------------------
* The logic reaches the analog blocks only through kit buffers at transistor
* level. The input bridges switch at one threshold: a band between in_low and
* in_high turns each clock edge into 0-x-1, which Icarus counts twice. The
* shell sends the MSB inverted, so that D5 is high at the operating point.

.subckt sar_logic VDDD VSS CLK RST_N CAL_EN DECISION D5 D4 D3 D2 D1 D0
+ COMP_CLK DONE SAT

* ---------------------------------------------------------------- logic
ain     [ DECISION CAL_EN RST_N CLK ] [ q_dec q_en q_rst q_clk ] bridge_in
asar    [ q_dec q_en q_rst q_clk ]
+       [ q_sat q_done q_comp q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 ] sar_cosim
aout    [ q_sat q_done q_comp q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 ]
+       [ a_sat a_done a_comp a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 ] bridge_out

.model bridge_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                             rise_delay=100p fall_delay=100p)
.model sar_cosim  d_cosim    (simulation="ivlng"
+                             sim_args=["$ROOT/build/rtl/sar_cal_cosim.vvp"])
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                             input_load=1f t_rise=100p t_fall=100p)

* ---------------------------------------------------------------- output drivers
xinv5   a_c5   VSS VSS VDDD VDDD D5       sky130_fd_sc_hd__inv_2
xbuf4   a_c4   VSS VSS VDDD VDDD D4       sky130_fd_sc_hd__buf_2
xbuf3   a_c3   VSS VSS VDDD VDDD D3       sky130_fd_sc_hd__buf_2
xbuf2   a_c2   VSS VSS VDDD VDDD D2       sky130_fd_sc_hd__buf_2
xbuf1   a_c1   VSS VSS VDDD VDDD D1       sky130_fd_sc_hd__buf_2
xbuf0   a_c0   VSS VSS VDDD VDDD D0       sky130_fd_sc_hd__buf_2
xbufclk a_comp VSS VSS VDDD VDDD COMP_CLK sky130_fd_sc_hd__buf_2
xbufd   a_done VSS VSS VDDD VDDD DONE     sky130_fd_sc_hd__buf_1
xbufs   a_sat  VSS VSS VDDD VDDD SAT      sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- pin loads
cclk    CLK      VSS 5f
crst    RST_N    VSS 5f
cen     CAL_EN   VSS 5f
cdec    DECISION VSS 5f

.ends sar_logic
