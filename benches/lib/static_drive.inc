* ----------------------------------------------------------------------------
* static_drive.inc  supplies, references and code drive of static benches
* ----------------------------------------------------------------------------
* The code comes from DC sources through kit buffers, as the logic drives it,
* and the comparator clock is held low.

* ---------------------------------------------------------------- supplies
Vdd     vdd   0  {vdd}
Vddd    vddd  0  {vdd}
Vbench  vbench 0 {vdd}
Ibias   vbench ibias {ibias}
Vrefh   vrefh 0  {vrefh}
Vrefl   vrefl 0  {vrefl}

* ---------------------------------------------------------------- code drive
Vcode5  c5 0 0
Vcode4  c4 0 0
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0
xbuf5   c5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
xbuf4   c4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
xbuf3   c3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
xbuf2   c2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf1   c1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf0   c0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2
xbufclk 0  0 0 vddd vddd comp_clk sky130_fd_sc_hd__buf_2
xbufdone vddd 0 0 vddd vddd cal_done sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- decision load
xlogic  decision 0 0 vddd vddd decision_in sky130_fd_sc_hd__buf_1
