Double clock edges through adc_bridge
=====================================

In the first mixed run of sar_cal in d_cosim the search advanced two states
on every clock edge, and the loop ended at code 63 for a target of 37.

The adc_bridge had in_low at 0.3 VDD and in_high at 0.7 VDD. Between the two
its output is unknown, so each rising clock edge reached Icarus as 0 to x and
then x to 1, and both count as a posedge in Verilog.

The input bridges now have in_low equal to in_high (VDD/2), so there is no
unknown band. The loop converges to 37 at all three corners and done rises
16 clock edges after cal_en.
