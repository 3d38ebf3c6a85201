* ----------------------------------------------------------------------------
* calibration_drive.inc  whole circuit with its logic from the reset code
* ----------------------------------------------------------------------------
* The deck that includes this gives the input source Vsig on net sig and the
* macro supply Vdd on net vdd.

.include $ROOT/benches/lib/sar_logic.spice

* ---------------------------------------------------------------- supplies
Vddd    vddd   0 {vdd}
Vbench  vbench 0 {vdd}
Ibias   vbench ibias {ibias}
Vrefh   vrefh  0 {vrefh}
Vrefl   vrefl  0 {vrefl}

* ---------------------------------------------------------------- clock and control
Vclk    clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk 100
Vrst    rst_src 0  pwl(0 0 20n 0 21n {vdd})
Rrst    rst_src rst_n 100
Ven     en_src  0  pwl(0 0 75n 0 76n {vdd})
Ren     en_src  cal_en 100

* ---------------------------------------------------------------- DUT
Rsig    sig   in 50
.include $ROOT/benches/lib/dut.inc
xlogic  vddd 0 clk rst_n cal_en decision d5 d4 d3 d2 d1 d0 comp_clk cal_done sat sar_logic
