* ----------------------------------------------------------------------------
* null_search.inc  operating-point search of the code at the output null
* ----------------------------------------------------------------------------
* Needs the same sources and nets as trim_search.inc. The SAR's keep rule is
* applied in the direction that the output actually moves with the code,
* taken from the two end codes first, so that the model bench characterises
* the core at its null even where a circuit slip reverses the trim.

.control
op
let high = v(vddd)
set logic_high = "$&high"

* end codes
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
op
let end_low = v(outp) - v(outn)
set end_low = "$&end_low"
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $logic_high
end
op
let end_high = v(outp) - v(outn)
let rising = 0
if end_high > $end_low
  let rising = 1
end
set rising = "$&rising"
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end

* search
set code = 0
set weight = 32
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = $logic_high
  op
  let residue = v(outp) - v(outn)
  let keep = 0
  if residue > 0
    let keep = 1
  end
  if $rising > 0
    let keep = 1 - keep
  end
  if keep > 0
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
