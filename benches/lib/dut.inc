* ----------------------------------------------------------------------------
* dut.inc  the macro with its sampler loads
* ----------------------------------------------------------------------------
* The deck that includes this names the nets as the macro's ports, in lower
* case, with VSS on ground.

.include $ROOT/spice/rusty_splitter.spice

xdut    vdd 0 in outp outn ibias vrefh vrefl comp_clk d5 d4 d3 d2 d1 d0 decision cal_done rusty_splitter
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}
