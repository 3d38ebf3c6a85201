rusty-splitter cal_supply: calibration, then the supply moved with the code held
* ----------------------------------------------------------------------------
* cal_supply.sp  offset after calibration against the supply
* ----------------------------------------------------------------------------
* Starts from the operating point at the reset code and reads the offset
* 500 to 600 ns after done, once the filter switch on RP has opened and the
* output has settled. The macro supply then moves with the code held
* to each end of 1.71 to 1.89 V that the corner is not already at (both at
* typical, one elsewhere), 50 ns a move, and holds each end for 160 ns. The
* figures come from benches/measure.py.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/calibration_drive.inc

* ---------------------------------------------------------------- options
.option method=gear reltol=3e-3

* ---------------------------------------------------------------- supply moves
* done comes at 1.652 us, 16 clock cycles after CAL_EN, so the first move
* starts 8 ns after the offset window. The run goes on at the 2 ns step of
* the calibration, so every nanosecond here costs CPU in each sample.
.param vdd_low     = 1.71
.param vdd_high    = 1.89
.param move_start  = 2.26u
.param move_ramp   = 50n
.param move_hold   = 160n
.param inside      = {vdd > vdd_low + 5m && vdd < vdd_high - 5m ? 1 : 0}
.param vdd_first   = {vdd < vdd_high - 5m ? vdd_high : vdd_low}
.param vdd_second  = {inside ? vdd_low : vdd_first}
.csparam stop_s    = {move_start + (1 + inside) * (move_ramp + move_hold)}

Vdd     vdd    0 pwl(0 {vdd} {move_start} {vdd}
+                    {move_start + move_ramp} {vdd_first}
+                    {move_start + move_ramp + move_hold} {vdd_first}
+                    {move_start + 2 * move_ramp + move_hold} {vdd_second})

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
wrdata cal_supply.txt vdd vddd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0
.endc

.end
