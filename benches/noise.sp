Equivalent noise charge of the channel behind the triangular weighting of 25 ns rise and fall

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* detector pulse of one mip
* The current rises in 0.2 ns to Q (1/te + 1/th), falls to Q (1 - te/th)/th
* at te and to zero at th.
.param rise=0.2n first=100n finish={first+300n}
.param start_a={qmip*(1/te+1/th)} knee_a={qmip*(1-te/th)/th}
Idet 0 in dc 0 ac 1 pwl(0 0 {first} 0 {first+rise} {start_a} {first+te} {knee_a} {first+th} 0)

* triangular weighting
* Two moving averages of tshape in series make a triangle of tshape rise and
* fall. Each is an integrator fed with the difference of its input and a copy
* delayed by a lossless line. Only controlled sources, lines, capacitors and
* resistors marked noiseless are used, so the filter adds no noise. The leak
* across each integrator, 1 s with the 1 F capacitor, gives the DC solution a
* defined level. A high one would amplify the line's rounding error at DC
* into megavolts.
.subckt average input output
Tline input 0 delayed 0 z0=50 td={tshape}
Rmatch delayed 0 50 noisy=0
Gfeed 0 output input delayed {1/tshape}
Cintegral output 0 1
Rleak output 0 1 noisy=0
.ends average

Edifference difference 0 out vref 1
Xfirst difference averaged average
Ebuffer buffered 0 averaged 0 1
Xsecond buffered weighted average

* starting guess
.include nodeset_channel.sp

* bench times and charge for the control section
.csparam first={first} finish={finish} charge={qmip}

.control
set noaskquit

* one mip through the channel and the triangle
tran 0.02n $&finish 0 0.1n

* operating point check
set checked = out
.include false_point.sp

* filtered peak
* The channel inverts, so the peak is the baseline minus the lowest point.
let before = (time ge first-20e-9) and (time le first)
let window = time ge first
let baseline = mean(v(weighted)*before)/mean(before)
let lowest = vecmin(v(weighted) + (1-window)*10)
let filtered_peak_mv = 1000*(baseline-lowest)
echo "filtered_peak_mv = $&filtered_peak_mv"
set peak_mv = "$&filtered_peak_mv"

* filtered output noise
* The band runs from 100 Hz, below the leakage loop, to 10 GHz. We integrate
* the density with the trapezoid rule, because ngspice's own integral takes
* logarithms of it and gives NaN where a point falls near a zero of the
* triangle at a multiple of 1/tshape.
noise v(weighted) idet dec 100 100 10g 1
setplot noise1
let last = length(frequency) - 1
let below = last - 1
let width = frequency[1,$&last] - frequency[0,$&below]
let power = onoise_spectrum^2
let area = width*(power[0,$&below] + power[1,$&last])/2
let rms_uv = 1e6*sqrt(mean(area)*length(area))
echo "rms_uv = $&rms_uv"

* ENC
let electrons = 1000*charge/($peak_mv*1.602176634e-19)
let enc_e = 1e-6*rms_uv*electrons
echo "enc_e = $&enc_e"

* ENC above 100 kHz
* The triangle passes DC, so the leakage loop's own noise below its
* crossing counts in full. This share leaves it out.
let upper = frequency[0,$&below] ge 100e3
let enc_above_100khz_e = sqrt(mean(area*upper)*length(area))*electrons
echo "enc_above_100khz_e = $&enc_above_100khz_e"

* contributions of the core's devices
* They come from a file of their own, which the method tests on ideal
* channels leave out.
.include noise_contributions.sp
.endc

.end
