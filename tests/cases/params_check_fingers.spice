* One unit with two fingers where the file has one.
.subckt cell in out vdd vss
XMa_1 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=2
XMa_2 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
XRb out vdd vss sky130_fd_pr__res_xhigh_po_0p35 L=10
XCc out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cell
