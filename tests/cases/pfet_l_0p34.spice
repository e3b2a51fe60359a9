* Device-rule case for the project tests.
.subckt pcase a b vdd
XM1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.34 nf=1
.ends pcase
