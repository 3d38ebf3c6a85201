* ----------------------------------------------------------------------------
* trim_search.inc  operating-point search of the trim code
* ----------------------------------------------------------------------------
* Needs sources vcode5 .. vcode0 on the inputs of the code buffers, nets outp
* and outn, and net vddd. The SAR's keep rule is applied to each operating
* point: a trial bit stays set while V(OUTP) - V(OUTN) is still positive.
* Vectors die with their plot at every op, so the state is kept in variables.

.control
op
let high = v(vddd)
set logic_high = "$&high"
set code = 0
set weight = 32

foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $logic_high
  op
  let residue = v(outp) - v(outn)
  if residue > 0
    let sum = $code + $weight
    set code = "$&sum"
  else
    alter vcode$bit dc = 0
  end
  let half = $weight / 2
  set weight = "$&half"
end

op
let trim_residue_mv = 1000 * (v(outp) - v(outn))
echo "code = $code"
echo "trim_residue_mv = $&trim_residue_mv"
.endc
