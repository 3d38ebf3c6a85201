rusty-splitter drift: offset after calibration against temperature and supply, code held
* ----------------------------------------------------------------------------
* drift.sp  offset drift with temperature and supply at the trimmed code
* ----------------------------------------------------------------------------
* The code is trimmed at the corner by the operating-point search and held
* while the die moves to -40 and 105 C, then while the macro supply moves to
* 1.71 and 1.89 V. These are operating points, so the filters on RP and VBPF
* have settled; the cal bench reads the supply moves 160 ns after each step.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm}
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
.control
op
let vdd_now = v(vdd)
set vdd_trim = "$&vdd_now"
let offset_trim_mv = 1000 * (v(outp) - v(outn))
echo "offset_trim_mv = $&offset_trim_mv"
alter vdd dc = 1.71
op
let offset_1v71_mv = 1000 * (v(outp) - v(outn))
echo "offset_1v71_mv = $&offset_1v71_mv"
alter vdd dc = 1.89
op
let offset_1v89_mv = 1000 * (v(outp) - v(outn))
echo "offset_1v89_mv = $&offset_1v89_mv"
alter vdd dc = $vdd_trim
option temp = -40
op
let offset_cold_mv = 1000 * (v(outp) - v(outn))
echo "offset_cold_mv = $&offset_cold_mv"
option temp = 105
op
let offset_hot_mv = 1000 * (v(outp) - v(outn))
echo "offset_hot_mv = $&offset_hot_mv"
.endc

.end
