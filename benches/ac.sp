Input and output impedance of the FCICON core with its leakage loop running

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* core alone
Xcore in outa outb vref vdd vss fcicon

* test current into the input
* The leakage loop holds the input's DC level as in the channel, and at
* 1 MHz it is far above the loop's crossing, so it does not lower Ri.
Itest 0 in dc 0 ac 1

* output held at vref
Vhold outa vref dc 0 ac 0

* starting guess
.include nodeset_core.sp

.control
set noaskquit

* operating point check
* Branch b, free in this bench, shows the leakage loop at work.
op
set checked = outb
.include false_point.sp
let hold_ua = 1e6*i(vhold)
echo "hold_ua = $&hold_ua"

* input impedance at 1 MHz
ac lin 1 1meg 1meg
let ri_ohm = abs(v(in))
echo "ri_ohm = $&ri_ohm"
let ri_phase_deg = 180/pi*cph(v(in))
echo "ri_phase_deg = $&ri_phase_deg"

* output impedance at 10 kHz
* The leakage loop senses branch b and not outa, so Ro holds from DC up to
* the poles of the output node. We read it at 10 kHz and print it at 100 Hz
* and 1 MHz beside, to show that it is flat there.
alter @itest[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 10k 10k
let ro_ohm = abs(1/i(vhold))
echo "ro_ohm = $&ro_ohm"

* output impedance at the ends of the flat range
ac dec 1 100 1meg
let ro_100_ohm = abs(1/i(vhold)[0])
let ro_1meg_ohm = abs(1/i(vhold)[4])
echo "ro_100_ohm = $&ro_100_ohm"
echo "ro_1meg_ohm = $&ro_1meg_ohm"
.endc

.end
