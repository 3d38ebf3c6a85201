rusty-splitter noise: input-referred noise of the calibrated core at 1 MHz and its SNR
* ----------------------------------------------------------------------------
* noise.sp  input-referred noise from .noise
* ----------------------------------------------------------------------------
* An estimate: .noise sees the core at its trimmed operating point with the
* comparator clock stopped. The 50 ohm source is made noiseless so that the
* figure is the macro's own. KLU breaks .noise, so Sparse is selected.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc

* ---------------------------------------------------------------- options
.option sparse

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm} ac 1
Rsig    sig   in 50 noisy=0

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
* One point a summary keeps each device's noise as its own vector in the
* noise1 plot, and benches/measure.py ranks them from the rawfile.
.control
destroy all
noise v(outp, outn) vsig lin 1 1e6 1e6 1
let vn_1mhz_nv = 1e9 * inoise_spectrum
echo "vn_1mhz_nv = $&vn_1mhz_nv"
set filetype=ascii
write noise_devices.raw all

* output noise integrated from 1 kHz to 100 MHz against a 1 Vpp
* differential sine (353.6 mV rms)
noise v(outp, outn) vsig dec 10 1e3 1e8
let out_rms_uv = 1e6 * onoise_total
let snr_1vpp_db = 20 * log10(0.3536 / onoise_total)
echo "out_rms_uv = $&out_rms_uv"
echo "snr_1vpp_db = $&snr_1vpp_db"
.endc

.end
