comparator_offset: input-referred offset of strongarm through cal_filter
* ==============================================================================
* comparator_offset.sp
* Comparator offset through the calibration filter
* ==============================================================================

* ------------------------------------------------------------------ parameters
.param vcm   = {vdd - 0.4}
.param rcore = 3k
.param tedge = 100p

* ------------------------------------------------------------------ supply
VDD  vdd  0    {vdd}

* ------------------------------------------------------------------ core output
* The differential input sits in two series sources, so the search can alter
* them between runs without a reset.
VCM  cm   0    {vcm}
VSTP cm   stp  0
VSTN cm   stn  0
RSP  stp  outp {rcore}
RSN  stn  outn {rcore}
CLP  outp 0    250f
CLN  outn 0    250f

* ------------------------------------------------------------------ clock
VCK  ck0  0    PULSE(0 {vdd} 2n {tedge} {tedge} 40n 80n)
RCK  ck0  ck1  200
XCK  ck1  0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------ dut
XF   outp outn fp fn 0 cal_filter
XSA  vdd 0 fp fn clk decision strongarm
XLD  decision 0 0 vdd vdd decision_load sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------ control
* Each trial starts from the operating point with the clock low and reads
* DECISION 14 ns after the rising edge. A bisection over 12 trials between
* -20 and +20 mV gives the offset to 10 uV. The offset is the differential
* input V(outp) - V(outn) above which DECISION is high.
.control
set num_threads=1
save v(decision)

* bracket
let bound = 20e-3
let valid = 1
alter vstp dc = bound/2
alter vstn dc = -bound/2
tran 100p 16n
if v(decision)[length(v(decision)) - 1] > 0.9
  let valid = 0
end
destroy all
alter vstp dc = -bound/2
alter vstn dc = bound/2
tran 100p 16n
if v(decision)[length(v(decision)) - 1] < 0.9
  let valid = 0
end
destroy all

* bisection
let low = -bound
let high = bound
repeat 12
  let middle = (low + high)/2
  alter vstp dc = -middle/2
  alter vstn dc = middle/2
  tran 100p 16n
  if v(decision)[length(v(decision)) - 1] > 0.9
    let high = middle
  else
    let low = middle
  end
  destroy all
end

* result
if valid > 0
  let offset = 1000*(low + high)/2
  echo "offset_mv = $&offset"
else
  echo "error: DECISION does not follow the input at +-20 mV"
end
.endc

.end
