* ----------------------------------------------------------------------
* balun_core.spice    main pair, feedback amplifier and DAC replica
* ----------------------------------------------------------------------

* FBO and FBI stay separate so that benches can break or hold the loop.
* The level above joins them.
.subckt balun_core VDD VSS IN FBI FBO OUTP OUTN VDAC VREFH VREFL VBN VBC VBP CAL_DONE
xpair VDD VSS IN   FBI  OUTP OUTN SRC VBN VBC                   main_pair
xrep  VDD VSS VDAC RP   VBP  VBN  VBC CAL_DONE                  fb_replica
xfb   VDD VSS SRC  RP   FBO  VREFH VREFL VBP VBN CAL_DONE       fb_amp
.ends balun_core
