* ----------------------------------------------------------------------------
* rusty_splitter.spice  top level of the balun macro
* ----------------------------------------------------------------------------
* FBO and FBI of the core are joined here, on net FB.

.subckt rusty_splitter VDD VSS IN OUTP OUTN IBIAS VREFH VREFL COMP_CLK
+ D5 D4 D3 D2 D1 D0 DECISION CAL_DONE

* bias and trim
xbias   VDD VSS IBIAS VBN VBC VBP                         bias_mirror
xdac    VDD VSS VREFH VREFL D5 D4 D3 D2 D1 D0 VDAC        rdac6

* signal path
xcore   VDD VSS IN FB FB OUTP OUTN VDAC VREFH VREFL VBN VBC VBP CAL_DONE balun_core
xwire   FB FB VSS                                         fb_wire

* offset sense
xfilter OUTP OUTN FP FN VSS                               cal_filter
xcmp    VDD VSS FP FN COMP_CLK DECISION                   strongarm

.ends rusty_splitter

* ---------------------------------------------------------------- wire estimate
* The FBO pin of the floorplan lies about 50 um from FBI, and the top level is
* not drawn yet, so the join carries an estimated load. A metal2 wire 0.3 um
* wide and 50 um long has 15 um2 at 17.5 aF/um2 (0.26 fF) and 100 um of edge
* at 37.8 aF/um (3.8 fF) to substrate, and a neighbour at 0.3 um spacing along
* its length adds 50 aF/um of sidewall (2.5 fF): about 6.5 fF in all. Half is
* placed at each end, so a bench that breaks the loop at the join keeps it.
.subckt fb_wire FBO FBI VSS
Cw_fbo  FBO VSS 3.25f
Cw_fbi  FBI VSS 3.25f
.ends fb_wire
