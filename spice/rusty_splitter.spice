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

* offset sense
xfilter OUTP OUTN FP FN VSS                               cal_filter
xcmp    VDD VSS FP FN COMP_CLK DECISION                   strongarm

.ends rusty_splitter
