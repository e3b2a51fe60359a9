Channel operating point at rest

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* channel with its detector and write bus
Xch in out vref vdd vss channel
Cdet in 0 {cdet}
Cload out 0 {cload}

* starting guess of the main nodes
.include nodeset_channel.sp

* one unit of Mn1 and of Mp1 on its diode leg
* Each probe unit takes its gate straight from the diode node and its drain
* from the units' own drain, both through ideal buffers, so it carries what a
* unit would carry if its filtered gate line had no DC error. The probes have
* rails of their own, so that idd_ua stays the channel's.
* L = 2 um lies on the edge between two of the kit's model bins. Under
* signoff's ngbehavior=hsa, ngspice puts a line of plain numbers in the
* upper bin and a line that holds any {expression} in the lower one, so at
* the ss and ff corners a probe sits up to 0.07 % off a unit of the core.
Vprobe_vdd probe_vdd 0 {vdd}
Vprobe_vss probe_vss 0 0
En1_probe_gate n1_probe_gate 0 xch.xcore.nbias 0 1
En1_probe_drain n1_probe_drain 0 xch.xcore.b 0 1
XMn1_probe n1_probe_drain n1_probe_gate n1_probe_source probe_vss sky130_fd_pr__nfet_01v8_lvt W={unit_n_w} L={unit_n_l} nf={unit_n_nf}
XRn1_probe n1_probe_source probe_vss probe_vss sky130_fd_pr__res_high_po_0p35 L={unit_n_r}
Ep1_probe_gate p1_probe_gate 0 xch.xcore.pbias 0 1
Ep1_probe_drain p1_probe_drain 0 xch.xcore.a 0 1
XMp1_probe p1_probe_drain p1_probe_gate p1_probe_source probe_vdd sky130_fd_pr__pfet_01v8_lvt W={unit_p_w} L={unit_p_l} nf={unit_p_nf}
XRp1_probe p1_probe_source probe_vdd probe_vss sky130_fd_pr__res_high_po_0p35 L={unit_p_r}

.control
set noaskquit
op

* output at rest
let out_vref_mv = 1000*(v(out)-v(vref))
echo "out_vref_mv = $&out_vref_mv"
let outb_vref_mv = 1000*(v(xch.outb)-v(vref))
echo "outb_vref_mv = $&outb_vref_mv"
let v_in = v(in)
echo "v_in = $&v_in"
let v_lcc = v(xch.xcore.lcc)
echo "v_lcc = $&v_lcc"

* supply current
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"

* signal branches from vdd
* Devices are probed by their schematic names, so this deck needs the schematic.
* Mp1 and Mn1 are summed unit by unit, so that the probes below know the count.
let i_p1_ua = 0
let p1_units = 0
foreach unit @m.xch.xcore.xmp1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xch.xcore.xmp1_7.msky130_fd_pr__pfet_01v8_lvt[id]
  let i_p1_ua = i_p1_ua + 1e6*abs($unit)
  let p1_units = p1_units + 1
end
echo "i_p1_ua = $&i_p1_ua"
let i_p2_ua = 1e6*(abs(@m.xch.xcore.xmp2_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp2_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp2_3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp2_4.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_p2_ua = $&i_p2_ua"
let i_p3_ua = 1e6*(abs(@m.xch.xcore.xmp3_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp3_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp3_3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp3_4.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_p3_ua = $&i_p3_ua"
let i_p4_ua = 1e6*abs(@m.xch.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[id])
echo "i_p4_ua = $&i_p4_ua"

* reference, start-up and bias lines from vdd
let i_reference_ua = 1e6*(abs(@m.xch.xcore.xmr3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmr4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xms1b.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_reference_ua = $&i_reference_ua"
let i_bias_ua = 1e6*(abs(@m.xch.xcore.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb9.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb10.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb15.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb16.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb17.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_bias_ua = $&i_bias_ua"
let i_replica_ua = 1e6*(abs(@m.xch.xcore.xmb5_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb5_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmb8.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmf.msky130_fd_pr__nfet_03v3_nvt[id]))
echo "i_replica_ua = $&i_replica_ua"
let i_ota_ua = 1e6*(abs(@m.xch.xcore.xma3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xma4.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_ota_ua = $&i_ota_ua"

* leakage feedback at the input node
let i_fp_ua = 1e6*(abs(@m.xch.xcore.xmfp_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmfp_2.msky130_fd_pr__pfet_01v8_lvt[id]))
echo "i_fp_ua = $&i_fp_ua"
let i_fn_ua = 1e6*abs(@m.xch.xcore.xmfn.msky130_fd_pr__nfet_01v8_lvt[id])
echo "i_fn_ua = $&i_fn_ua"
let i_loop_ua = i_fp_ua - i_fn_ua
echo "i_loop_ua = $&i_loop_ua"

* what the listed branches leave of the supply current
let i_unlisted_ua = idd_ua - (i_p1_ua + i_p2_ua + i_p3_ua + i_p4_ua + i_reference_ua + i_bias_ua + i_replica_ua + i_ota_ua + i_fp_ua)
echo "i_unlisted_ua = $&i_unlisted_ua"

* core branches toward vss
let i_ni_ua = 1e6*abs(@m.xch.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt[id])
echo "i_ni_ua = $&i_ni_ua"
let i_pi_ua = 1e6*abs(@m.xch.xcore.xmpi.msky130_fd_pr__pfet_01v8_lvt[id])
echo "i_pi_ua = $&i_pi_ua"
let i_pc_ua = 1e6*abs(@m.xch.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[id])
echo "i_pc_ua = $&i_pc_ua"
let i_nc_ua = 1e6*abs(@m.xch.xcore.xmnc.msky130_fd_pr__nfet_01v8_lvt[id])
echo "i_nc_ua = $&i_nc_ua"
let i_n1_ua = 0
let n1_units = 0
foreach unit @m.xch.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xch.xcore.xmn1_7.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_n1_ua = i_n1_ua + 1e6*abs($unit)
  let n1_units = n1_units + 1
end
echo "i_n1_ua = $&i_n1_ua"
let i_n3_ua = 1e6*(abs(@m.xch.xcore.xmn3_1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_4.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "i_n3_ua = $&i_n3_ua"
let i_n4_ua = 1e6*abs(@m.xch.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[id])
echo "i_n4_ua = $&i_n4_ua"
let i_ref_ua = 1e6*abs(@m.xch.xcore.xmr2.msky130_fd_pr__nfet_03v3_nvt[id])
echo "i_ref_ua = $&i_ref_ua"

* current sources against their diode legs (R25)
let i_n1_probe_ua = 1e6*abs(@m.xmn1_probe.msky130_fd_pr__nfet_01v8_lvt[id])
echo "i_n1_probe_ua = $&i_n1_probe_ua"
let i_p1_probe_ua = 1e6*abs(@m.xmp1_probe.msky130_fd_pr__pfet_01v8_lvt[id])
echo "i_p1_probe_ua = $&i_p1_probe_ua"
echo "n1_units = $&n1_units"
echo "p1_units = $&p1_units"
let mn1_of_diode_pct = 100*(i_n1_ua/(n1_units*i_n1_probe_ua) - 1)
echo "mn1_of_diode_pct = $&mn1_of_diode_pct"
let mp1_of_diode_pct = 100*(i_p1_ua/(p1_units*i_p1_probe_ua) - 1)
echo "mp1_of_diode_pct = $&mp1_of_diode_pct"

* DC drops of the filtered gate lines
let n1_gate_drop_mv = 1000*(v(xch.xcore.n1_gate) - v(xch.xcore.nbias))
echo "n1_gate_drop_mv = $&n1_gate_drop_mv"
let p1_gate_drop_mv = 1000*(v(xch.xcore.p1_gate) - v(xch.xcore.pbias))
echo "p1_gate_drop_mv = $&p1_gate_drop_mv"
.endc

.end
