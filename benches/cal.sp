rusty-splitter cal: start-up calibration of the whole circuit with sar_cal
* ----------------------------------------------------------------------------
* cal.sp  offset calibration from the reset code
* ----------------------------------------------------------------------------
* Starts from the operating point at the reset code and stops 200 ns after
* done. The figures come from benches/measure.py.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/calibration_drive.inc

* ---------------------------------------------------------------- options
.option method=gear

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  {vcm}

* ---------------------------------------------------------------- analysis
.control
save outp outn xdut.fp xdut.fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vdd
tran 0.5n 2u
let fp = v(xdut.fp)
let fn = v(xdut.fn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata cal.txt vdd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0
.endc

.end
