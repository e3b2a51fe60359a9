Channel power-up from 0 V in 1 us

* supplies and reference
.include ../design/channel_params.spice
* The operating point takes the DC values, the transient the ramps from 0 V.
* vref comes from the tile's bias block on the same supply, so it ramps too.
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Vss vss 0 0
Vref vref 0 DC {vref} PWL(0 0 1u {vref})

* channel with its detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* leakage into the input node, none in the first run
* sign = 1 feeds ileak into the input node, sign = -1 draws it out.
.param sign = 0
Ileak 0 in DC {sign*ileak}

* starting guess of the main nodes
.include nodeset_channel.sp

.control
set noaskquit

* The run without leakage gives every figure, and the runs with 10 uA fed in
* and drawn out repeat those of the output. The preset sets lcc to what holds
* out at vref, so it should serve a detector that leaks from the start too.
foreach sign 0 1 -1
  set label = ""
  if $sign > 0
    set label = "_plus"
  end
  if $sign < 0
    set label = "_minus"
  end
  alterparam sign = $sign
  reset

  * settled point at full supply
  * The reference current is Mr1's Vgs across Rr, and each unit of Mp1 and Mn1
  * drops its current across its source resistor, so these voltages follow the
  * currents, and ratios of them need no resistor value.
  op
  let reference_final = v(xch.xcore.ref_gate)
  let p1_final = v(vdd) - v(xch.xcore.mp1_source_1)
  let n1_final = v(xch.xcore.mn1_source_1)
  let out_final = v(out)
  let lcc_final = v(xch.xcore.lcc)
  let vdd_final = v(vdd)
  let idd_final = -1e6*i(vdd)
  if $sign = 0
    echo "idd_settled_ua = $&idd_final"
    echo "reference_settled_v = $&reference_final"
  end
  set reference_final = $&reference_final
  set p1_final = $&p1_final
  set n1_final = $&n1_final
  set out_final = $&out_final
  set lcc_final = $&lcc_final
  set vdd_final = $&vdd_final

  * ramp and 100 us beyond it
  tran 10n 101u 0 50n
  meas tran out_late find v(out) at=101u > /dev/null
  meas tran vref_late find v(vref) at=101u > /dev/null

  * output 100 us after the ramp
  let out_settle = 1000*abs(out_late - vref_late)
  echo "out_settle{$label}_mv = $&out_settle"
  let out_drift = 1000*abs(out_late - $out_final)
  echo "out_drift{$label}_mv = $&out_drift"

  if $sign = 0
    let p1 = v(vdd) - v(xch.xcore.mp1_source_1)
    meas tran reference_early find v(xch.xcore.ref_gate) at=21u > /dev/null
    meas tran p1_early find p1 at=21u > /dev/null
    meas tran n1_early find v(xch.xcore.mn1_source_1) at=21u > /dev/null
    meas tran lcc_late find v(xch.xcore.lcc) at=101u > /dev/null
    meas tran out_early find v(out) at=21u > /dev/null
    let preset_half = 0.5*$vdd_final
    meas tran preset_end when v(xch.xcore.preset)=$&preset_half fall=1 td=1u > /dev/null

    * reference 20 us after the ramp
    let bias_error = 100*abs(reference_early - $reference_final)/$reference_final
    echo "bias_error_pct = $&bias_error"

    * current sources 20 us after the ramp
    let p1_error = 100*abs(p1_early - $p1_final)/$p1_final
    echo "p1_error_pct = $&p1_error"
    let n1_error = 100*abs(n1_early - $n1_final)/$n1_final
    echo "n1_error_pct = $&n1_error"

    * end of the preset after the ramp
    let preset_end_us = 1e6*preset_end - 1
    echo "preset_end_us = $&preset_end_us"

    * output 20 us after the ramp, integrator 100 us after it
    let out_early_mv = 1000*abs(out_early - vref_late)
    echo "out_early_mv = $&out_early_mv"
    let lcc_drift = 1000*abs(lcc_late - $lcc_final)
    echo "lcc_drift_mv = $&lcc_drift"
  end
end
.endc

.end
