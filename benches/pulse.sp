Channel response to the detector pulse of one mip, both signs, and to a 2 ns test pulse

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* pulse times
* Each pulse gets 500 ns, which is over 25 output time constants.
.param rise=0.2n first=200n spacing=500n test_width=2n
.param second={first+spacing} third={first+2*spacing} finish={first+3*spacing}

* detector pulse amplitudes for one mip
.param start_a={qmip*(1/te+1/th)} knee_a={qmip*(1-te/th)/th} test_a={qmip/(test_width-rise)}

* detector current into the input
* The current rises in 0.2 ns to Q (1/te + 1/th), falls to Q (1 - te/th)/th
* at te and to zero at th. The 2 ns test pulse is a trapezoid of one mip.
Idet 0 in pwl(0 0 {first} 0 {first+rise} {start_a} {first+te} {knee_a} {first+th} 0
+ {second} 0 {second+rise} {-start_a} {second+te} {-knee_a} {second+th} 0
+ {third} 0 {third+rise} {test_a} {third+test_width-rise} {test_a} {third+test_width} 0)

* starting guess
.include nodeset_channel.sp

* bench times for the control section
.csparam first={first} second={second} third={third} finish={finish}

.control
set noaskquit
tran 0.02n $&finish 0 0.05n

* operating point check
set checked = out
.include false_point.sp

* positive mip
* The baseline is the mean of the 20 ns before each pulse. The channel
* inverts, so the positive charge is read at the output's minimum.
let before = (time ge first-20e-9) and (time le first)
let window = (time ge first) and (time lt second)
let baseline = mean(v(out)*before)/mean(before)
let lowest = vecmin(v(out) + (1-window)*10)
let hit = (v(out) le lowest) and window
let gain_pos_mv = 1000*(baseline-lowest)
let peak_pos_ns = 1e9*(vecmin(time + (1-hit)*1) - first)
echo "gain_pos_mv = $&gain_pos_mv"
echo "peak_pos_ns = $&peak_pos_ns"

* negative mip
let before = (time ge second-20e-9) and (time le second)
let window = (time ge second) and (time lt third)
let baseline = mean(v(out)*before)/mean(before)
let highest = vecmax(v(out) - (1-window)*10)
let hit = (v(out) ge highest) and window
let gain_neg_mv = 1000*(highest-baseline)
let peak_neg_ns = 1e9*(vecmin(time + (1-hit)*1) - second)
echo "gain_neg_mv = $&gain_neg_mv"
echo "peak_neg_ns = $&peak_neg_ns"

* test pulse of one mip
let before = (time ge third-20e-9) and (time le third)
let window = (time ge third) and (time le finish)
let baseline = mean(v(out)*before)/mean(before)
let lowest = vecmin(v(out) + (1-window)*10)
let hit = (v(out) le lowest) and window
let test_gain_mv = 1000*(baseline-lowest)
let test_peak_ns = 1e9*(vecmin(time + (1-hit)*1) - third)
echo "test_gain_mv = $&test_gain_mv"
echo "test_peak_ns = $&test_peak_ns"
.endc

.end
