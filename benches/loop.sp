rusty-splitter loop: common-mode loop gain and phase margin, broken at FBO
* ----------------------------------------------------------------------------
* loop.sp  return ratio of the tail feedback loop
* ----------------------------------------------------------------------------
* Tian's double injection at the break between FBO and FBI: a series voltage
* run gives the voltage return ratio, a shunt current run the current return
* ratio, and the two combine into T without loading error.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc
.include $ROOT/spice/rusty_splitter.spice

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm}
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
xbias   vdd 0 ibias vbn vbc vbp                                 bias_mirror
xdac    vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac               rdac6
xcore   vdd 0 in fbi fbo outp outn vdac vrefh vrefl vbn vbc vbp cal_done balun_core
xwire   fbo fbi 0                                               fb_wire
xfilter outp outn fp fn 0                                       cal_filter
xcmp    vdd 0 fp fn comp_clk decision                           strongarm
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}

* ---------------------------------------------------------------- probe
Vbreak  fbi fbo dc 0 ac 1
Iinject 0 fbo dc 0 ac 0

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
.control
* plots restart at ac1 after this, so the first run can be named
destroy all
ac dec 40 1e5 1e10
let voltage_ratio = -v(fbo) / v(fbi)

alter vbreak acmag=0
alter iinject acmag=1
ac dec 40 1e5 1e10
let current_ratio = (1 + i(vbreak)) / (-i(vbreak))
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

meas ac t0_db find loop_db at=1e5
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
