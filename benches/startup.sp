rusty-splitter startup: supply ramp, late bench current, then calibration
* ----------------------------------------------------------------------------
* startup.sp  power-up of the whole circuit with its logic
* ----------------------------------------------------------------------------
* The supply ramps from 0 V in 10 ns, the bench current arrives 200 ns later,
* and CAL_EN rises 1 us after that, the least delay of the datasheet. A twin
* of the analog path, powered from the start and held at the reset code, gives
* the settled reference in the same run, because d_cosim with Icarus can be
* initialised only once in an ngspice run.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/sar_logic.spice

* ---------------------------------------------------------------- options
.option method=gear reltol=3e-3

* ---------------------------------------------------------------- parameters
.param ramp = 10n
.param bias_start = 210n
.param enable_start = 1.21u

* ---------------------------------------------------------------- supplies
Vdd     vdd    0 pwl(0 0 {ramp} {vdd})
Vddd    vddd   0 pwl(0 0 {ramp} {vdd})
Vbench  vbench 0 pwl(0 0 {ramp} {vdd})
Ibias   vbench ibias pwl(0 0 {bias_start - 10n} 0 {bias_start} {ibias})
Vrefh   vrefh  0 pwl(0 0 {ramp} {vrefh})
Vrefl   vrefl  0 pwl(0 0 {ramp} {vrefl})

* ---------------------------------------------------------------- input at rest
Vsig    sig   0  pwl(0 0 {ramp} {vcm})
Rsig    sig   in 50

* ---------------------------------------------------------------- clock and control
Vclk    clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk 100
Vrst    rst_src 0  pwl(0 0 100n 0 101n {vdd})
Rrst    rst_src rst_n 100
Ven     en_src  0  pwl(0 0 {enable_start} 0 {enable_start + 1n} {vdd})
Ren     en_src  cal_en 100

* ---------------------------------------------------------------- DUT
.include $ROOT/benches/lib/dut.inc
xlogic  vddd 0 clk rst_n cal_en decision d5 d4 d3 d2 d1 d0 comp_clk cal_done sat sar_logic

* ---------------------------------------------------------------- settled twin
Vdd_ref    vdd_ref    0 {vdd}
Vbench_ref vbench_ref 0 {vdd}
Ibias_ref  vbench_ref ibias_ref {ibias}
Vhigh_ref  high_ref   0 {vdd}
xbias_ref  vdd_ref 0 ibias_ref vbn_ref vbc_ref vbp_ref                     bias_mirror
xdac_ref   vdd_ref 0 vrefh_ref vrefl_ref high_ref 0 0 0 0 0 vdac_ref      rdac6
Vrefh_ref  vrefh_ref  0 {vrefh}
Vrefl_ref  vrefl_ref  0 {vrefl}
Vsig_ref   sig_ref    0 {vcm}
Rsig_ref   sig_ref in_ref 50
xcore_ref  vdd_ref 0 in_ref fb_ref fb_ref outp_ref outn_ref vdac_ref vrefh_ref vrefl_ref vbn_ref vbc_ref vbp_ref high_ref balun_core
xwire_ref  fb_ref fb_ref 0                                                fb_wire
Coutp_ref  outp_ref 0 {cload}
Coutn_ref  outn_ref 0 {cload}

* ---------------------------------------------------------------- analysis
.control
save outp outn xdut.fp xdut.fn xdut.vbn xdut.vbc xdut.vbp xdut.fb cal_en cal_done comp_clk d5 d4 d3 d2 d1 d0 vdd vdd_ref vbn_ref vbc_ref vbp_ref fb_ref
tran 2n 3.5u
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let vbp = v(xdut.vbp)
let fbo = v(xdut.fb)
set wr_singlescale
set wr_vecnames
option numdgt=12
let fbo_ref = v(fb_ref)
let done = v(cal_done)
wrdata startup.txt vdd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vbn vbc vbp fbo vdd_ref vbn_ref vbc_ref vbp_ref fbo_ref
.endc

.end
