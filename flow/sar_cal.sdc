# ------------------------------------------------------------------------------
# sar_cal.sdc  timing constraints of sar_cal
# ------------------------------------------------------------------------------

current_design sar_cal

# ------------------------------------------------------------------ clock

set period      100.0
set inputs      [get_ports {rst_n cal_en decision}]
set outputs     [all_outputs]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------------ ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max 20.0 $inputs
set_input_delay  -clock clk -min 1.0  $inputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# ------------------------------------------------------------------ derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05
