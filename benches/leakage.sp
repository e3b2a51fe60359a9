Channel gain with leakage of either sign, and the range of the leakage loop

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with its detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* detector pulse of one mip from 20 ns
* A positive charge enters the input node and raises it (R6).
.param start = 20n
Idet 0 in PWL(0 0 {start} 0 {start+0.2n} {qmip*(1/te+1/th)} {start+te} {qmip*(1-te/th)/th} {start+th} 0)

* leakage into the input node
* sign = 1 feeds ileak into the input node, sign = -1 draws it out.
.param sign = 0
Ileak 0 in DC {sign*ileak}

* starting guess of the main nodes
.include nodeset_channel.sp

.control
set noaskquit

* gain without leakage
* The transient starts from the operating point, where the loop has absorbed the leakage.
tran 0.1n 250n
meas tran base avg v(out) from=5n to=20n > /dev/null
meas tran low min v(out) from=20n to=250n > /dev/null
let gain = 1000*(base - low)
echo "gain_mv = $&gain"
let rest = 1000*(base - v(vref)[0])
echo "out_vref_mv = $&rest"
set gain_zero = $&gain

* gain with leakage into the input node
alterparam sign = 1
reset
tran 0.1n 250n
meas tran base avg v(out) from=5n to=20n > /dev/null
meas tran low min v(out) from=20n to=250n > /dev/null
let gain = 1000*(base - low)
echo "gain_plus_mv = $&gain"
let rest = 1000*(base - v(vref)[0])
echo "out_vref_plus_mv = $&rest"
set gain_plus = $&gain

* gain with leakage out of the input node
alterparam sign = -1
reset
tran 0.1n 250n
meas tran base avg v(out) from=5n to=20n > /dev/null
meas tran low min v(out) from=20n to=250n > /dev/null
let gain = 1000*(base - low)
echo "gain_minus_mv = $&gain"
let rest = 1000*(base - v(vref)[0])
echo "out_vref_minus_mv = $&rest"
set gain_minus = $&gain

* gain change against no leakage
let change_plus = 100*abs($gain_plus - $gain_zero)/$gain_zero
echo "gain_change_plus_pct = $&change_plus"
let change_minus = 100*abs($gain_minus - $gain_zero)/$gain_zero
echo "gain_change_minus_pct = $&change_minus"
let change = max(change_plus, change_minus)
echo "gain_change_pct = $&change"

* leakage sweeps for the loop's range
* benches/leakage_margin.tcl reads where outb leaves vref in each direction.
alterparam sign = 0
reset
dc Ileak 0 80u 0.25u
let outb_off = v(xch.outb) - v(vref)
wrdata leakage_plus.txt outb_off
dc Ileak 0 -80u -0.25u
let outb_off = v(xch.outb) - v(vref)
wrdata leakage_minus.txt outb_off
.endc

.end
