rusty-splitter cal: start-up calibration of the whole circuit with sar_cal
* ----------------------------------------------------------------------------
* cal.sp  offset calibration from the reset code
* ----------------------------------------------------------------------------
* Starts from the operating point at the reset code and stops 200 ns after
* done. The figures come from benches/measure.py.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/spice/rusty_splitter.spice
.include $ROOT/benches/lib/sar_logic.spice

* ---------------------------------------------------------------- options
.option method=gear

* ---------------------------------------------------------------- supplies
Vdd     vdd   0  {vdd}
Vddd    vddd  0  {vdd}
Vbench  vbench 0 {vdd}
Ibias   vbench ibias {ibias}
Vrefh   vrefh 0  {vrefh}
Vrefl   vrefl 0  {vrefl}

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  {vcm}
Rsig    sig   in 50

* ---------------------------------------------------------------- clock and control
Vclk    clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk 100
Vrst    rst_src 0  pwl(0 0 20n 0 21n {vdd})
Rrst    rst_src rst_n 100
Ven     en_src  0  pwl(0 0 75n 0 76n {vdd})
Ren     en_src  cal_en 100

* ---------------------------------------------------------------- DUT
xdut    vdd 0 in outp outn ibias vrefh vrefl comp_clk d5 d4 d3 d2 d1 d0 decision rusty_splitter
xlogic  vddd 0 clk rst_n cal_en decision d5 d4 d3 d2 d1 d0 comp_clk done sat sar_logic
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}

* ---------------------------------------------------------------- analysis
.control
save outp outn xdut.fp xdut.fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vdd
tran 0.5n 2u
set wr_singlescale
set wr_vecnames
option numdgt=7
let fp = v(xdut.fp)
let fn = v(xdut.fn)
wrdata cal.txt vdd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0
.endc

.end
