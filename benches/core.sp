rusty-splitter core: conversion gain of the core alone, FBO joined to FBI
* ----------------------------------------------------------------------------
* core.sp  conversion gain of balun_core with a balanced output
* ----------------------------------------------------------------------------
* balun_core is the only cell of its configuration, so the deck brings the
* bias_mirror netlist itself. VDAC comes from an ideal source.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/build/netlists/bias_mirror.spice

* ---------------------------------------------------------------- supplies
Vdd     vdd    0  {vdd}
Vbench  vbench 0  {vdd}
Ibias   vbench ibias {ibias}
Vdac    vdac   0  {vcm}
Vrefh   vrefh  0  {vrefh}
Vrefl   vrefl  0  {vrefl}

* ---------------------------------------------------------------- calibration done
Vdone   done_src 0 {vdd}
Rdone   done_src cal_done 1k

* ---------------------------------------------------------------- input
Vsig    sig   0  dc {vcm} ac 1
Rsig    sig   in      50

* ---------------------------------------------------------------- core
xbias   vdd 0 ibias vbn vbc vbp                                 bias_mirror
xcore   vdd 0 in fb fb outp outn vdac vrefh vrefl vbn vbc vbp cal_done               balun_core
Coutp   outp 0 {cload}
Coutn   outn 0 {cload}

* ---------------------------------------------------------------- analysis
.control
* VDAC search: the output falls as VDAC rises, so bisect on its sign. Vectors
* die with their plot at every op, so the bounds are kept in variables.
set low = 0.9
set high = 1.5
repeat 24
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alter vdac dc = $trial
  op
  let residue = v(outp) - v(outn)
  if residue > 0
    set low = $trial
  else
    set high = $trial
  end
end

op
let vdac_v = v(vdac)
let residue_mv = 1000 * (v(outp) - v(outn))
let out_cm_v = (v(outp) + v(outn)) / 2
echo "vdac_v = $&vdac_v"
echo "residue_mv = $&residue_mv"
echo "out_cm_v = $&out_cm_v"

ac dec 40 1e5 2e9
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10e6
.endc

.end
