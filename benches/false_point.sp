* False operating point check, for the control sections of the benches
* It reads the first point of the deck's last analysis, and the deck sets
* checked to the output node that sits near vref. A DC solution on the false
* branch of xhigh_po voids the run with an error in place of figures.
let rest_in_v = mean(v(in))
let rest_offset_mv = 1000*mean(v($checked)-v(vref))
if length(v(in)) gt 1
  let rest_in_v = v(in)[0]
  let rest_offset_mv = 1000*(v($checked)[0]-v(vref)[0])
end
if (rest_in_v lt 0.5) or (rest_in_v gt 0.95) or (abs(rest_offset_mv) gt 240)
  echo "Error: false operating point, in at $&rest_in_v V and $checked $&rest_offset_mv mV from vref"
end
