rusty-splitter idle: macro supply current with the bench current at zero
* ----------------------------------------------------------------------------
* idle.sp  supply current of the macro with IBIAS at zero
* ----------------------------------------------------------------------------
* The current is taken from a transient, never from an operating point,
* because an operating point that fails becomes a transient one without a
* word and may leave nodes where they started.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc

* ---------------------------------------------------------------- options
* Gear, because the trapezoidal rule rings from step to step at this step size.
.option method=gear

* ---------------------------------------------------------------- parameters
* With no bench current VBN, VBC and VBP are held only by leakage, and at
* typical they take about 100 ms to settle after the ramp, so the run is long
* and the step large.
.param ramp  = 10n
.param stop  = 2
.param early = 1
.param late  = 1.5
.csparam stop_s  = {stop}
.csparam early_s = {early}
.csparam late_s  = {late}
.csparam step_s  = {stop / 2000}

* ---------------------------------------------------------------- supplies
* The bench current source stays in place at zero.
Vdd     vdd    0 pwl(0 0 {ramp} {vdd})
Vddd    vddd   0 pwl(0 0 {ramp} {vdd})
Vbench  vbench 0 pwl(0 0 {ramp} {vdd})
Ibias   vbench ibias 0
Vrefh   vrefh  0 pwl(0 0 {ramp} {vrefh})
Vrefl   vrefl  0 pwl(0 0 {ramp} {vrefl})

* ---------------------------------------------------------------- reset code, clock stopped
xbuf5   vddd 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
xbuf4   0    0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
xbuf3   0    0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
xbuf2   0    0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf1   0    0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf0   0    0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2
xbufclk 0    0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xbufdone 0   0 0 vddd vddd cal_done sky130_fd_sc_hd__buf_2
xlogic  decision 0 0 vddd vddd decision_in sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  pwl(0 0 {ramp} {vcm})
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc

* ---------------------------------------------------------------- analysis
.control
save vdd#branch vrefh#branch
tran 10n $&stop_s 0 $&step_s

let idd = -vdd#branch
let istring = -vrefh#branch
meas tran idd_late avg idd from=$&late_s to=$&stop_s
meas tran idd_early avg idd from=$&early_s to=$&late_s
meas tran string_late avg istring from=$&late_s to=$&stop_s

let idle_ua = 1e6 * idd_late
let idle_drift_ua = 1e6 * (idd_late - idd_early)
let string_ua = 1e6 * string_late
echo "idle_ua = $&idle_ua"
echo "idle_drift_ua = $&idle_drift_ua"
echo "string_ua = $&string_ua"
.endc

.end
