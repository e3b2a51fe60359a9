* Case of the resistor noise bench: a cell with no res_xhigh_po.
.subckt plain a b vdd vss
XM1 a b s vss sky130_fd_pr__nfet_01v8_lvt W=2
+ L=0.5 nf=1
XR1 s vss vss sky130_fd_pr__res_high_po_0p35 L=21.6
R2 a vdd 10k
.ends plain
