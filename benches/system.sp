rusty-splitter system: calibrate, then convert a 10 MHz tone
* ----------------------------------------------------------------------------
* system.sp  whole circuit with its logic, gain and power
* ----------------------------------------------------------------------------
* The tone starts at 2.3 us, after done and the offset window, and the gain is
* fitted over the last two periods. Power is the macro's own supply. The bench
* current and the reference string come from their own sources.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/calibration_drive.inc

* ---------------------------------------------------------------- options
.option method=gear reltol=3e-3

* ---------------------------------------------------------------- supply
Vdd     vdd    0 {vdd}

* ---------------------------------------------------------------- input
.param tone = 10m
.param tone_start = 2.3u
Vsig    sig   0  dc {vcm} sin({vcm} {tone} 10meg {tone_start})

* ---------------------------------------------------------------- analysis
.control
save outp outn xdut.fp xdut.fn cal_en cal_done comp_clk d5 d4 d3 d2 d1 d0 vdd sig vdd#branch
tran 2n 2.6u
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let vsig = v(sig)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
let done = v(cal_done)
wrdata system.txt vdd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vsig idd
.endc

.end
