rusty-splitter supply: supply rejection of the calibrated circuit at 1 MHz
* ----------------------------------------------------------------------------
* supply.sp  macro supply to the differential output
* ----------------------------------------------------------------------------
* Only the macro's VDD carries the ac source in the first run. The logic
* supply, the bench current and the references stay quiet. The second run
* drives the input, and the ratio of the two is input-referred.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  dc {vcm} ac 0
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
.control
* plots restart at ac1 after this
destroy all

alter vdd acmag=1
ac lin 1 1e6 1e6
let supply_gain = mag(v(outp) - v(outn))
let feedback_gain = mag(v(xdut.fb))

alter vdd acmag=0
alter vsig acmag=1
ac lin 1 1e6 1e6
let signal_gain = mag(v(outp) - v(outn))

let supply_db = db(ac1.supply_gain)
let fb_supply_db = db(ac1.feedback_gain)
let signal_db = db(signal_gain)
let psrr_db = signal_db - supply_db
echo "supply_db = $&supply_db"
echo "fb_supply_db = $&fb_supply_db"
echo "signal_db = $&signal_db"
echo "psrr_db = $&psrr_db"
.endc

.end
