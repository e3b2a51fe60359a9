* Device-rule case for the project tests.
.subckt ncase a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
.ends ncase
