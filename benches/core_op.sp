FCICON core operating point with bench load and ideal leakage loop

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 0.92

* core
Xcore in outa outb vdd vss fcicon

* bench load of branch a, R_L of the first cut
Rload outa vref 16k

* ideal leakage loop
* It holds outb at vref by feeding the input node, limited to 20 uA either way
* so that no operating point outside the real loop's range can be found.
Bloop 0 in I=20u*tanh(100*(v(outb)-v(vref)))

* starting guess for the filtered gates
* The kit's xhigh_po resistor turns negative at hundreds of volts, and the DC
* solver can reach that false solution on a node fed only through one.
.nodeset v(xcore.vgn)=0.6 v(xcore.vgp)=0.4 v(xcore.n1_gate)=0.7 v(xcore.p1_gate)=0.8

.control
set noaskquit
op

* node voltages
let v_in = v(in)
echo "v_in = $&v_in"
let v_a = v(xcore.a)
echo "v_a = $&v_a"
let v_b = v(xcore.b)
echo "v_b = $&v_b"
let v_outa = v(outa)
echo "v_outa = $&v_outa"
let v_outb = v(outb)
echo "v_outb = $&v_outb"
let v_mid = v(xcore.mid)
echo "v_mid = $&v_mid"
let outa_vref_mv = 1000*(v(outa)-v(vref))
echo "outa_vref_mv = $&outa_vref_mv"

* replica native drain-source voltage
let mrn_vds_mv = 1000*@m.xcore.xmrn.msky130_fd_pr__nfet_03v3_nvt[vds]
echo "mrn_vds_mv = $&mrn_vds_mv"

* branch currents in uA
let i_ni_ua = abs(@m.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_ni_ua = $&i_ni_ua"
let i_pi_ua = abs(@m.xcore.xmpi.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "i_pi_ua = $&i_pi_ua"
let i_p1_ua = abs(@m.xcore.xmp1_1.msky130_fd_pr__pfet_01v8_lvt[id])*14e6
echo "i_p1_ua = $&i_p1_ua"
let i_n1_ua = abs(@m.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[id])*14e6
echo "i_n1_ua = $&i_n1_ua"
let i_pc_ua = abs(@m.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "i_pc_ua = $&i_pc_ua"
let i_nc_ua = abs(@m.xcore.xmnc.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "i_nc_ua = $&i_nc_ua"
let i_outa_ua = abs(@m.xcore.xmn3_1.msky130_fd_pr__nfet_01v8_lvt[id])*4e6
echo "i_outa_ua = $&i_outa_ua"
let i_outb_ua = abs(@m.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "i_outb_ua = $&i_outb_ua"
let i_mid_ua = abs(@m.xcore.xmrn.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_mid_ua = $&i_mid_ua"
let i_ref_ua = abs(@m.xcore.xmr2.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_ref_ua = $&i_ref_ua"
let i_loop_ua = 20*tanh(100*(v(outb)-v(vref)))
echo "i_loop_ua = $&i_loop_ua"
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"

* Vds beyond Vdsat of the folded stack in mV
let margin_mp1_mv = 1000*(abs(@m.xcore.xmp1_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmp1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp1_mv = $&margin_mp1_mv"
let margin_mn1_mv = 1000*(abs(@m.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcore.xmn1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn1_mv = $&margin_mn1_mv"
let margin_mni_mv = 1000*(abs(@m.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt[vds])-abs(@m.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "margin_mni_mv = $&margin_mni_mv"
let margin_mpi_mv = 1000*(abs(@m.xcore.xmpi.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmpi.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mpi_mv = $&margin_mpi_mv"
let margin_mpc_mv = 1000*(abs(@m.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mpc_mv = $&margin_mpc_mv"
let margin_mnc_mv = 1000*(abs(@m.xcore.xmnc.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcore.xmnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mnc_mv = $&margin_mnc_mv"
let margin_mn2_mv = 1000*(abs(@m.xcore.xmn2_1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcore.xmn2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn2_mv = $&margin_mn2_mv"
let margin_mp2_mv = 1000*(abs(@m.xcore.xmp2_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmp2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp2_mv = $&margin_mp2_mv"
let margin_mn3_mv = 1000*(abs(@m.xcore.xmn3_1.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcore.xmn3_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn3_mv = $&margin_mn3_mv"
let margin_mp3_mv = 1000*(abs(@m.xcore.xmp3_1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmp3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp3_mv = $&margin_mp3_mv"
let margin_mn4_mv = 1000*(abs(@m.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn4_mv = $&margin_mn4_mv"
let margin_mp4_mv = 1000*(abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp4_mv = $&margin_mp4_mv"
let margin_min_mv = min(min(min(min(min(min(min(min(min(min(min(margin_mp1_mv, margin_mn1_mv), margin_mni_mv), margin_mpi_mv), margin_mpc_mv), margin_mnc_mv), margin_mn2_mv), margin_mp2_mv), margin_mn3_mv), margin_mp3_mv), margin_mn4_mv), margin_mp4_mv)
echo "margin_min_mv = $&margin_min_mv"
.endc

.end
