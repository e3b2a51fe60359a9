Channel peak amplitude at 17 charges from -qfull to +qfull, for the INL fit of benches/linearity.tcl

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* detector pulse per coulomb
* The shape rises in 0.2 ns to 1/te + 1/th, falls to (1 - te/th)/th at te and
* to zero at th, in volts per coulomb. Gdet turns it into the current of one
* charge, and the control section alters its gain from run to run.
.param rise=0.2n first=50n finish={first+250n}
Vshape shape 0 pwl(0 0 {first} 0 {first+rise} {1/te+1/th} {first+te} {(1-te/th)/th} {first+th} 0)
Gdet 0 in shape 0 {qfull}

* starting guess
.include nodeset_channel.sp

* probed nodes and mirror units
* The currents come from the schematic's devices, so this bench runs on the
* schematic only: extraction renumbers the devices.
.save v(in) v(out) v(vref)
.save @m.xch.xcore.xmp2_1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xch.xcore.xmn2_1.msky130_fd_pr__nfet_01v8_lvt[id]

* bench times and full scale for the control section
.csparam first={first} finish={finish} full={qfull}

.control
set noaskquit
set checked = out

foreach step -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8
  let charge = $step*full/8
  alter @gdet[gain] = charge
  tran 0.02n $&finish 0 0.1n

  * operating point check
  .include false_point.sp

  * resting point
  let before = (time ge first-20e-9) and (time le first)
  let window = time ge first
  let baseline = mean(v(out)*before)/mean(before)
  let in_rest = mean(v(in)*before)/mean(before)
  let mp2 = abs(@m.xch.xcore.xmp2_1.msky130_fd_pr__pfet_01v8_lvt[id])
  let mn2 = abs(@m.xch.xcore.xmn2_1.msky130_fd_pr__nfet_01v8_lvt[id])
  let mp2_rest = mean(mp2*before)/mean(before)
  let mn2_rest = mean(mn2*before)/mean(before)

  * signed amplitude with the channel's sign
  * A positive charge pulls the output down, so its amplitude is the
  * baseline minus the lowest point. A negative one's is the baseline minus
  * the highest point, which is negative.
  let highest = vecmax(v(out) - (1-window)*10)
  let lowest = vecmin(v(out) + (1-window)*10)
  if $step lt 0
    let amplitude = baseline - highest
  else
    let amplitude = baseline - lowest
  end

  * excursion of the input and mirror units at their lowest
  let in_swing = vecmax(abs(v(in) - in_rest)*window)
  let mp2_low = vecmin(mp2 + (1-window))
  let mn2_low = vecmin(mn2 + (1-window))

  * one line per charge for the fit
  echo "linearity_point $&charge $&amplitude $&in_swing $&mp2_low $&mn2_low $&mp2_rest $&mn2_rest $&highest $&lowest"
end
.endc

.end
