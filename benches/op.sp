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
let i_p1_ua = 1e6*(abs(@m.xch.xcore.xmp1_1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmp1_7.msky130_fd_pr__pfet_01v8_lvt[id]))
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
let i_n1_ua = 1e6*(abs(@m.xch.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_4.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_5.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn1_7.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "i_n1_ua = $&i_n1_ua"
let i_n3_ua = 1e6*(abs(@m.xch.xcore.xmn3_1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xch.xcore.xmn3_4.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "i_n3_ua = $&i_n3_ua"
let i_n4_ua = 1e6*abs(@m.xch.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[id])
echo "i_n4_ua = $&i_n4_ua"
let i_ref_ua = 1e6*abs(@m.xch.xcore.xmr2.msky130_fd_pr__nfet_03v3_nvt[id])
echo "i_ref_ua = $&i_ref_ua"
.endc

.end
