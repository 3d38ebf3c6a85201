rusty-splitter drift: offset after calibration against temperature, code held
* ----------------------------------------------------------------------------
* drift.sp  offset drift with temperature at the trimmed code
* ----------------------------------------------------------------------------
* The code is trimmed at the corner's temperature by the operating-point
* search and held while the die moves to -40 and 105 C. The supply moves are
* in the cal bench.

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
let offset_trim_mv = 1000 * (v(outp) - v(outn))
echo "offset_trim_mv = $&offset_trim_mv"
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
