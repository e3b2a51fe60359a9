* Contributions of the core's devices to the ENC, in electrons, for the control section of benches/noise.sp.
* Each group adds the integrated noise of its units, taken from the density
* on the band's grid as for the total. The unit counts follow
* design/fcicon_params.tcl, and a unit that is not there stops the run with
* no such vector. The res_xhigh_po resistors are not listed here, because
* their bodies are noisy only through the injectors that the bench's command
* adds, and the command prints their shares.

* Mp1
let power = 0
foreach unit 1 2 3 4 5 6 7
  let density = onoise.m.xch.xcore.xmp1_{$unit}.msky130_fd_pr__pfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mp1_e = sqrt(power)*electrons
echo "enc_mp1_e = $&enc_mp1_e"

* Rp1
let power = 0
foreach unit 1 2 3 4 5 6 7
  let density = onoise_r.xch.xcore.xrp1_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrp1_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rp1_e = sqrt(power)*electrons
echo "enc_rp1_e = $&enc_rp1_e"

* Mn1
let power = 0
foreach unit 1 2 3 4 5 6 7
  let density = onoise.m.xch.xcore.xmn1_{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mn1_e = sqrt(power)*electrons
echo "enc_mn1_e = $&enc_mn1_e"

* Rn1
let power = 0
foreach unit 1 2 3 4 5 6 7
  let density = onoise_r.xch.xcore.xrn1_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrn1_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rn1_e = sqrt(power)*electrons
echo "enc_rn1_e = $&enc_rn1_e"

* Mn2
let power = 0
foreach unit 1 2 3 4
  let density = onoise.m.xch.xcore.xmn2_{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mn2_e = sqrt(power)*electrons
echo "enc_mn2_e = $&enc_mn2_e"

* Rn2
let power = 0
foreach unit 1 2 3 4
  let density = onoise_r.xch.xcore.xrn2_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrn2_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rn2_e = sqrt(power)*electrons
echo "enc_rn2_e = $&enc_rn2_e"

* Mp2
let power = 0
foreach unit 1 2 3 4
  let density = onoise.m.xch.xcore.xmp2_{$unit}.msky130_fd_pr__pfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mp2_e = sqrt(power)*electrons
echo "enc_mp2_e = $&enc_mp2_e"

* Rp2
let power = 0
foreach unit 1 2 3 4
  let density = onoise_r.xch.xcore.xrp2_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrp2_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rp2_e = sqrt(power)*electrons
echo "enc_rp2_e = $&enc_rp2_e"

* Mn3
let power = 0
foreach unit 1 2 3 4
  let density = onoise.m.xch.xcore.xmn3_{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mn3_e = sqrt(power)*electrons
echo "enc_mn3_e = $&enc_mn3_e"

* Rn3
let power = 0
foreach unit 1 2 3 4
  let density = onoise_r.xch.xcore.xrn3_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrn3_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rn3_e = sqrt(power)*electrons
echo "enc_rn3_e = $&enc_rn3_e"

* Mp3
let power = 0
foreach unit 1 2 3 4
  let density = onoise.m.xch.xcore.xmp3_{$unit}.msky130_fd_pr__pfet_01v8_lvt
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_mp3_e = sqrt(power)*electrons
echo "enc_mp3_e = $&enc_mp3_e"

* Rp3
let power = 0
foreach unit 1 2 3 4
  let density = onoise_r.xch.xcore.xrp3_{$unit}.x0.rbody
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
  let density = onoise_r.xch.xcore.xrp3_{$unit}.x0.rhead
  let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
  let power = power + mean(area)*length(area)
end
let enc_rp3_e = sqrt(power)*electrons
echo "enc_rp3_e = $&enc_rp3_e"

* Mfp, the feedback source units
let power = 0
let density = onoise.m.xch.xcore.xmfp_1.msky130_fd_pr__pfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xmfp_2.msky130_fd_pr__pfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_mfp_e = sqrt(power)*electrons
echo "enc_mfp_e = $&enc_mfp_e"

* Rfp
let power = 0
let density = onoise_r.xch.xcore.xrfp_1.x0.rbody
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise_r.xch.xcore.xrfp_1.x0.rhead
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise_r.xch.xcore.xrfp_2.x0.rbody
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise_r.xch.xcore.xrfp_2.x0.rhead
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_rfp_e = sqrt(power)*electrons
echo "enc_rfp_e = $&enc_rfp_e"

* Mfn, the feedback sink
let power = 0
let density = onoise.m.xch.xcore.xmfn.msky130_fd_pr__nfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_mfn_e = sqrt(power)*electrons
echo "enc_mfn_e = $&enc_mfn_e"

* Rfn
let power = 0
let density = onoise_r.xch.xcore.xrfn.x0.rbody
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise_r.xch.xcore.xrfn.x0.rhead
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_rfn_e = sqrt(power)*electrons
echo "enc_rfn_e = $&enc_rfn_e"

* Ma1 to Ma6, the integrator
let power = 0
let density = onoise.m.xch.xcore.xma1.msky130_fd_pr__nfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xma2.msky130_fd_pr__nfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xma3.msky130_fd_pr__pfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xma4.msky130_fd_pr__pfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xma5.msky130_fd_pr__nfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let density = onoise.m.xch.xcore.xma6.msky130_fd_pr__nfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_integrator_e = sqrt(power)*electrons
echo "enc_integrator_e = $&enc_integrator_e"

* Mni
let power = 0
let density = onoise.m.xch.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_mni_e = sqrt(power)*electrons
echo "enc_mni_e = $&enc_mni_e"

* Mpi
let power = 0
let density = onoise.m.xch.xcore.xmpi.msky130_fd_pr__pfet_01v8_lvt
let area = width*(density[0,$&below]^2 + density[1,$&last]^2)/2
let power = power + mean(area)*length(area)
let enc_mpi_e = sqrt(power)*electrons
echo "enc_mpi_e = $&enc_mpi_e"
