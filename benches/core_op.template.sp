FCICON core operating point with bench load and the core's leakage loop

* supplies and reference
.include ../design/channel_params.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}

* core
Xcore in outa outb vref vdd vss fcicon

* bench load of branch a, the chosen R_L
Rload outa vref {load_ohm}

* starting guess for the filtered gates
.include nodeset_core.sp

* copies of the probed devices
* The extracted core splits and renumbers its devices, so we read currents and margins
* from copies at top level whose terminals follow the core's nodes through ideal sources.
* Under mismatch sampling each copy draws its own mismatch, so that in a mismatch run
* only the node voltages are exact. The writer fills in the copies from the sizing.

@copies@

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
let mrn_vds_mv = 1000*@m.xmrn_copy.msky130_fd_pr__nfet_03v3_nvt[vds]
echo "mrn_vds_mv = $&mrn_vds_mv"

* branch currents in uA
let i_ni_ua = abs(@m.xmni_copy.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_ni_ua = $&i_ni_ua"
let i_pi_ua = abs(@m.xmpi_copy.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "i_pi_ua = $&i_pi_ua"
let i_p1_ua = abs(@m.xmp1_copy.msky130_fd_pr__pfet_01v8_lvt[id])*@units Mp1@e6
echo "i_p1_ua = $&i_p1_ua"
let i_n1_ua = abs(@m.xmn1_copy.msky130_fd_pr__nfet_01v8_lvt[id])*@units Mn1@e6
echo "i_n1_ua = $&i_n1_ua"
let i_pc_ua = abs(@m.xmpc_copy.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "i_pc_ua = $&i_pc_ua"
let i_nc_ua = abs(@m.xmnc_copy.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
echo "i_nc_ua = $&i_nc_ua"
let i_outa_ua = abs(@m.xmn3_copy.msky130_fd_pr__nfet_01v8_lvt[id])*@units Mn3@e6
echo "i_outa_ua = $&i_outa_ua"
let i_outb_ua = abs(@m.xmn4_copy.msky130_fd_pr__nfet_01v8_lvt[id])*@units Mn4@e6
echo "i_outb_ua = $&i_outb_ua"
let i_mid_ua = abs(@m.xmrn_copy.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_mid_ua = $&i_mid_ua"
let i_ref_ua = abs(@m.xmr2_copy.msky130_fd_pr__nfet_03v3_nvt[id])*1e6
echo "i_ref_ua = $&i_ref_ua"
let i_loop_ua = 1e6*(@units Mfp@*abs(@m.xmfp_copy.msky130_fd_pr__pfet_01v8_lvt[id])-abs(@m.xmfn_copy.msky130_fd_pr__nfet_01v8_lvt[id]))
echo "i_loop_ua = $&i_loop_ua"
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"

* Vds beyond Vdsat of the folded stack in mV
let margin_mp1_mv = 1000*(abs(@m.xmp1_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmp1_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp1_mv = $&margin_mp1_mv"
let margin_mn1_mv = 1000*(abs(@m.xmn1_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmn1_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn1_mv = $&margin_mn1_mv"
let margin_mni_mv = 1000*(abs(@m.xmni_copy.msky130_fd_pr__nfet_03v3_nvt[vds])-abs(@m.xmni_copy.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "margin_mni_mv = $&margin_mni_mv"
let margin_mpi_mv = 1000*(abs(@m.xmpi_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmpi_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mpi_mv = $&margin_mpi_mv"
let margin_mpc_mv = 1000*(abs(@m.xmpc_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmpc_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mpc_mv = $&margin_mpc_mv"
let margin_mnc_mv = 1000*(abs(@m.xmnc_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmnc_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mnc_mv = $&margin_mnc_mv"
let margin_mn2_mv = 1000*(abs(@m.xmn2_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmn2_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn2_mv = $&margin_mn2_mv"
let margin_mp2_mv = 1000*(abs(@m.xmp2_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmp2_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp2_mv = $&margin_mp2_mv"
let margin_mn3_mv = 1000*(abs(@m.xmn3_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmn3_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn3_mv = $&margin_mn3_mv"
let margin_mp3_mv = 1000*(abs(@m.xmp3_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmp3_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp3_mv = $&margin_mp3_mv"
let margin_mn4_mv = 1000*(abs(@m.xmn4_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmn4_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mn4_mv = $&margin_mn4_mv"
let margin_mp4_mv = 1000*(abs(@m.xmp4_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmp4_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mp4_mv = $&margin_mp4_mv"
let margin_mln_mv = 1000*(abs(@m.xmln_copy.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xmln_copy.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_mln_mv = $&margin_mln_mv"
let margin_mlp_mv = 1000*(abs(@m.xmlp_copy.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xmlp_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_mlp_mv = $&margin_mlp_mv"
let margin_min_mv = min(min(min(min(min(min(min(min(min(min(min(min(min(margin_mp1_mv, margin_mn1_mv), margin_mni_mv), margin_mpi_mv), margin_mpc_mv), margin_mnc_mv), margin_mn2_mv), margin_mp2_mv), margin_mn3_mv), margin_mp3_mv), margin_mn4_mv), margin_mp4_mv), margin_mln_mv), margin_mlp_mv)
echo "margin_min_mv = $&margin_min_mv"
.endc

.end
