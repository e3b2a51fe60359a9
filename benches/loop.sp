Loop gain of the leakage compensation at three leakages

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with its detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* leakage into the input node
* sign = 1 feeds ileak into the input node, sign = -1 draws it out.
.param sign = 0
Ileak 0 in DC {sign*ileak}

* test source on the integrator node
* A farad passes no DC, so the loop sets its own operating point, and in AC it
* forces lcc to the source. The source's current is the admittance of lcc times
* one plus the loop gain.
Cforce xch.xcore.lcc force 1
Vforce force 0 DC 0 AC 1

* return path of the loop, cut in the second run
* A farad on outb grounds the OTA's input in AC, so that the source's current is
* then the admittance of lcc alone.
.param cut = 1e-18
Ccut xch.outb 0 {cut}

* power-on timer, held at 0 V in the last run
* With the timer low the preset stays on, which bypasses the gate filters and
* boosts the integrator's tail, as in the first tens of microseconds.
.param hold = 1e15
Rhold xch.xcore.timer 0 {hold}

* starting guess of the main nodes
.include nodeset_channel.sp

.control
set noaskquit
set crossovers = ( )
set margins = ( )

foreach run 0 1 -1 2
  set case = zero
  if $run > 0
    set case = plus
  end
  if $run < 0
    set case = minus
  end
  if $run > 1
    set case = preset
    alterparam sign = 0
    alterparam hold = 1
  else
    alterparam sign = $run
  end

  * closed loop
  alterparam cut = 1e-18
  reset
  ac dec 40 0.1 10meg
  set closed = $curplot

  * loop cut at outb
  alterparam cut = 1
  reset
  ac dec 40 0.1 10meg

  * loop gain and its crossover
  let loop = {$closed}.vforce#branch / vforce#branch - 1
  let magnitude = abs(loop)
  let phase = 180*cph(loop)/pi
  meas ac crossover when magnitude=1 fall=1 > /dev/null
  meas ac phase_at find phase at=crossover > /dev/null
  let margin = 180 + phase_at
  * gain at 0.1 Hz, far below the pole of the OTA
  let dc_db = db(magnitude[0])
  echo "loop_crossover_{$case}_hz = $&crossover"
  echo "loop_phase_margin_{$case}_deg = $&margin"
  echo "loop_dc_gain_{$case}_db = $&dc_db"
  if $run < 2
    set crossovers = ( $crossovers $&crossover )
    set margins = ( $margins $&margin )
  end
end

* worst of the three leakages
let highest = 0
foreach value $crossovers
  let highest = max(highest, $value)
end
echo "loop_crossover_hz = $&highest"
let lowest = 360
foreach value $margins
  let lowest = min(lowest, $value)
end
echo "loop_phase_margin_deg = $&lowest"
.endc

.end
