* Case of the resistor noise bench: the core as an extractor writes it, instances renumbered and nets swapped.
.subckt fcicon in outa outb vref vdd vss
X88 n1_gate nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=199.97
X7 outa outb vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends fcicon
.subckt channel in out vref vdd vss
Xcore in out outb vref vdd vss fcicon
X3 vref out vss sky130_fd_pr__res_xhigh_po_0p35 l=2.06
.ends channel
