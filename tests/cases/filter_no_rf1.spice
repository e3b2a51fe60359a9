* two filtered bias lines, without Rf1

.subckt lines nbias pbias n1_gate p1_gate preset preset_n vdd vss
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=2
XCf1 vss n1_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=96 L=20 nf=4
XRf2 pbias p1_gate vss sky130_fd_pr__res_xhigh_po_0p35
+ L=200
XMw1 nbias preset_n n1_gate vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XMw2 pbias preset p1_gate vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2
.ends lines
