rusty-splitter tone: HD2 and HD3 of a 10 MHz tone on the calibrated circuit
* ----------------------------------------------------------------------------
* tone.sp  harmonic distortion of a 10 MHz tone
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc

* ---------------------------------------------------------------- parameters
* level is the differential output, peak to peak, that the tone is sized for
* from the gain at 10 MHz. The record starts 10 ns before the five periods of
* settling are over, because ngspice stores its first point just after tstart.
.param level     = 200m
.param settle    = 500n
.param record    = 2u
.csparam level_pp  = {level}
.csparam vcm_dc    = {vcm}
.csparam start_s   = {settle - 10n}
.csparam stop_s    = {settle + record}

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm} ac 1 sin({vcm} 0 10meg)
Rsig    sig   in 50

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
.control
ac lin 1 10e6 10e6
let gain_10mhz = mag(v(outp) - v(outn))
let gain_10mhz_db = db(gain_10mhz)
echo "gain_10mhz_db = $&gain_10mhz_db"

let amplitude = level_pp / 2 / gain_10mhz
alter @vsig[sin] = [ $&vcm_dc $&amplitude 10e6 0 ]

* The maximum step is fixed, so that the record can be resampled onto
* whole periods without the step control's noise in the harmonics.
save outp outn sig
tran 0.02n $&stop_s $&start_s 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tone.txt outp outn sig
.endc

.end
