rusty-splitter ac: gain, boost, bandwidth and phase of the calibrated core
* ----------------------------------------------------------------------------
* ac.sp  small-signal figures of the calibrated core
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/static_drive.inc
.include $ROOT/spice/rusty_splitter.spice

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm} ac 1
Rsig    sig   in      50
Rsigh   sig   in_held 50

* ---------------------------------------------------------------- bias and trim
xbias   vdd 0 ibias vbn vbc vbp                                 bias_mirror
xdac    vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac               rdac6

* ---------------------------------------------------------------- closed loop
xcore   vdd 0 in fb fb outp outn vdac vrefh vrefl vbn vbc vbp cal_done balun_core
xwire   fb fb 0                                                 fb_wire
xfilter outp outn fp fn 0                                       cal_filter
xcmp    vdd 0 fp fn comp_clk decision                           strongarm
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}

* ---------------------------------------------------------------- second gate held
* The held copy gets its own bias mirror, bench current and DAC at the same
* code. VBN, VBC, VBP and VDAC are not decoupled, and shared with the copy
* they would carry its common mode into the measured core.
Ibias_held ibias_held_src ibias_held {ibias}
Vbench_held ibias_held_src 0 {vdd}
xbias_held vdd 0 ibias_held vbn_held vbc_held vbp_held          bias_mirror
xdac_held  vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac_held       rdac6
Vhold   fb_held 0 {vcm}
xheld   vdd 0 in_held fb_held fbo_held outp_held outn_held vdac_held vrefh vrefl vbn_held vbc_held vbp_held cal_done balun_core
xfilterh outp_held outn_held fp_held fn_held 0                  cal_filter
xcmph   vdd 0 fp_held fn_held comp_clk decision_held            strongarm
Coutph  outp_held 0 {cload}
Coutnh  outn_held 0 {cload}

* ---------------------------------------------------------------- headroom copies
* Device probes do not survive extraction, where the core's devices are
* renumbered. Each device whose headroom is judged is repeated here with its
* junction areas, and ideal VCVS copy the core's node voltages onto its
* terminals, so the copy loads nothing and gives the saturation voltage.
* A net missing from the extraction leaves its VCVS input floating and voids
* the run.
* main tail, lower (main_pair M4)
Elower_d      lower_d      0  xcore.xpair.tail 0  1
Elower_g      lower_g      0  vbn              0  1
xtail_lower   lower_d lower_g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=250 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* main tail, cascode (main_pair M3)
Ecascode_d    cascode_d    0  xcore.src        0  1
Ecascode_g    cascode_g    0  vbc              0  1
Ecascode_s    cascode_s    0  xcore.xpair.tail 0  1
xtail_cascode cascode_d cascode_g cascode_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=250 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* SRC follower source (fb_amp M1)
Efollower_d   follower_d   0  xcore.xfb.fs     0  1
Efollower_g   follower_g   0  vbp              0  1
Efollower_s   follower_s   0  vdd              0  1
xfollower_source follower_d follower_g follower_s follower_s sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* feedback pair (fb_amp M3, M4)
Epair_a_d     pair_a_d     0  fb               0  1
Epair_a_g     pair_a_g     0  xcore.xfb.fs     0  1
Epair_a_s     pair_a_s     0  xcore.xfb.ft     0  1
xfeedback_pair_a pair_a_d pair_a_g pair_a_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Epair_b_d     pair_b_d     0  xcore.xfb.fbb    0  1
Epair_b_g     pair_b_g     0  xcore.rp         0  1
Epair_b_s     pair_b_s     0  xcore.xfb.ft     0  1
xfeedback_pair_b pair_b_d pair_b_g pair_b_s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* feedback tail (fb_amp M5A, degenerated)
Eftail_d      ftail_d      0  xcore.xfb.ft     0  1
Eftail_g      ftail_g      0  xcore.xfb.g      0  1
Eftail_s      ftail_s      0  xcore.xfb.s5a    0  1
xfeedback_tail ftail_d ftail_g ftail_s 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- trim search
.include $ROOT/benches/lib/trim_search.inc

* ---------------------------------------------------------------- analysis
.control
let fb_op = v(fb)
alter vhold dc = $&fb_op
op
let fb_error_mv = 1000 * (v(fb_held) - v(fb))
echo "fb_hold_error_mv = $&fb_error_mv"

* output common mode
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"

* headroom: drain-source voltage above saturation
let headroom_tail_lower_mv = 1000 * (abs(@m.xtail_lower.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtail_lower.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_tail_cascode_mv = 1000 * (abs(@m.xtail_cascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtail_cascode.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_follower_source_mv = 1000 * (abs(@m.xfollower_source.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfollower_source.msky130_fd_pr__pfet_01v8[vdsat]))
let headroom_feedback_pair_a_mv = 1000 * (abs(@m.xfeedback_pair_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfeedback_pair_a.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_feedback_pair_b_mv = 1000 * (abs(@m.xfeedback_pair_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfeedback_pair_b.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_feedback_tail_mv = 1000 * (abs(@m.xfeedback_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfeedback_tail.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom_mv = headroom_tail_lower_mv
if headroom_tail_cascode_mv < headroom_mv
  let headroom_mv = headroom_tail_cascode_mv
end
if headroom_follower_source_mv < headroom_mv
  let headroom_mv = headroom_follower_source_mv
end
if headroom_feedback_pair_a_mv < headroom_mv
  let headroom_mv = headroom_feedback_pair_a_mv
end
if headroom_feedback_pair_b_mv < headroom_mv
  let headroom_mv = headroom_feedback_pair_b_mv
end
if headroom_feedback_tail_mv < headroom_mv
  let headroom_mv = headroom_feedback_tail_mv
end
echo "headroom_tail_lower_mv = $&headroom_tail_lower_mv"
echo "headroom_tail_cascode_mv = $&headroom_tail_cascode_mv"
echo "headroom_follower_source_mv = $&headroom_follower_source_mv"
echo "headroom_feedback_pair_a_mv = $&headroom_feedback_pair_a_mv"
echo "headroom_feedback_pair_b_mv = $&headroom_feedback_pair_b_mv"
echo "headroom_feedback_tail_mv = $&headroom_feedback_tail_mv"
echo "headroom_mv = $&headroom_mv"

ac dec 40 1e5 2e9

let gain = db(v(outp) - v(outn))
let gain_held = db(v(outp_held) - v(outn_held))
let phase = 180 / pi * ph(v(outp) / v(outn))

meas ac gain_db find gain at=10e6
meas ac held_db find gain_held at=10e6
meas ac gain_1mhz find gain at=1e6
let common = db((v(outp) + v(outn)) / 2)
meas ac cm_db find common at=10e6
let boost_db = gain_db - held_db
echo "boost_db = $&boost_db"

* A gain that never falls 3 dB inside the sweep reports the sweep's end,
* a lower bound, rather than voiding the run.
let corner_db = gain_1mhz - 3
let top_db = gain[length(gain) - 1]
if top_db > corner_db
  let bw_mhz = frequency[length(frequency) - 1] / 1e6
  echo "note: the gain stays within 3 dB up to the end of the sweep"
else
  meas ac bw_hz when gain=$&corner_db fall=1
  let bw_mhz = bw_hz / 1e6
end
echo "bw_mhz = $&bw_mhz"

meas ac phase_raw find phase at=50e6
if phase_raw < 0
  let phase_deg = phase_raw + 360
else
  let phase_deg = phase_raw
end
echo "phase_deg = $&phase_deg"
.endc

.end
