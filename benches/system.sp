rusty-splitter system: calibrate, then convert a 10 MHz tone
* ----------------------------------------------------------------------------
* system.sp  whole circuit with its logic, gain and power
* ----------------------------------------------------------------------------
* The tone starts at 2.0 us, after done and the offset window, and the gain is
* fitted over the last two periods. Power is the macro's own supply. The bench
* current and the reference string come from their own sources.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/spice/rusty_splitter.spice
.include $ROOT/benches/lib/sar_logic.spice

* ---------------------------------------------------------------- options
.option method=gear

* ---------------------------------------------------------------- parameters
.param tone = 10m
.param tone_start = 2u

* ---------------------------------------------------------------- supplies
Vdd     vdd    0 {vdd}
Vddd    vddd   0 {vdd}
Vbench  vbench 0 {vdd}
Ibias   vbench ibias {ibias}
Vrefh   vrefh  0 {vrefh}
Vrefl   vrefl  0 {vrefl}

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm} sin({vcm} {tone} 10meg {tone_start})
Rsig    sig   in 50

* ---------------------------------------------------------------- clock and control
Vclk    clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk 100
Vrst    rst_src 0  pwl(0 0 20n 0 21n {vdd})
Rrst    rst_src rst_n 100
Ven     en_src  0  pwl(0 0 75n 0 76n {vdd})
Ren     en_src  cal_en 100

* ---------------------------------------------------------------- DUT
xdut    vdd 0 in outp outn ibias vrefh vrefl comp_clk d5 d4 d3 d2 d1 d0 decision rusty_splitter
xlogic  vddd 0 clk rst_n cal_en decision d5 d4 d3 d2 d1 d0 comp_clk done sat sar_logic
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}

* ---------------------------------------------------------------- analysis
.control
save outp outn xdut.fp xdut.fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vdd sig vdd#branch
tran 0.5n 2.3u
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let vsig = v(sig)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata system.txt vdd outp outn fp fn cal_en done comp_clk d5 d4 d3 d2 d1 d0 vsig idd
.endc

.end
