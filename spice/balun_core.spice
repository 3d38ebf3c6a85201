* ----------------------------------------------------------------------
* balun_core.spice    main pair and feedback amplifier of the balun
* ----------------------------------------------------------------------

* FBO and FBI stay separate so that benches can break or hold the loop.
* The level above joins them.
.subckt balun_core VDD VSS IN FBI FBO OUTP OUTN VDAC VBN VBC VBP
xpair VDD VSS IN  FBI  OUTP OUTN SRC VBN VBC main_pair
xfb   VDD VSS SRC VDAC FBO  VBP  VBN VBC     fb_amp
.ends balun_core
