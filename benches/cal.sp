rusty-splitter cal: start-up calibration of the whole circuit with sar_cal
* ----------------------------------------------------------------------------
* cal.sp  offset calibration from the reset code
* ----------------------------------------------------------------------------
* Starts from the operating point at the reset code and reads the offset
* 500 to 600 ns after done, once the filter switch on RP has opened and the
* output has settled. The figures come from benches/measure.py.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/calibration_drive.inc

* ---------------------------------------------------------------- options
.option method=gear reltol=3e-3

* ---------------------------------------------------------------- stop
* done comes at 1.652 us, 16 clock cycles after CAL_EN, and the offset
* window ends 600 ns later. The supply moves are in cal_supply, which runs
* at the nominal sample only.
.csparam stop_s = 2.27u

* ---------------------------------------------------------------- supply
Vdd     vdd    0 {vdd}

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  {vcm}

* ---------------------------------------------------------------- analysis
.control
* A 2 ns step with reltol 3e-3 gives the figures of a 0.5 ns step at the
* default tolerance within 0.01 mV (0.005 mV on the settling error) at 40 %
* of the CPU time.
save outp outn xdut.fp xdut.fn cal_en cal_done comp_clk d5 d4 d3 d2 d1 d0 vdd vddd
tran 2n $&stop_s
let fp = v(xdut.fp)
let fn = v(xdut.fn)
set wr_singlescale
set wr_vecnames
option numdgt=12
let done = v(cal_done)
wrdata cal.txt vdd vddd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0
.endc

.end
