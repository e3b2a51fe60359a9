* False operating point check, for the control sections of the benches
* The deck sets checked to the output node held near vref. A DC solution on
* the false branch of xhigh_po voids the run with an error in place of figures.
op
let rest_in_v = v(in)
let rest_offset_mv = 1000*(v($checked)-v(vref))
echo "rest_in_v = $&rest_in_v"
echo "rest_offset_mv = $&rest_offset_mv"
if (rest_in_v lt 0.5) or (rest_in_v gt 0.95) or (abs(rest_offset_mv) gt 240)
  echo "Error: false operating point, in at $&rest_in_v V and $checked $&rest_offset_mv mV from vref"
end
