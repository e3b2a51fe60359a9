* Case of the resistor noise bench: a res_xhigh_po whose length is no number.
.subckt garbled a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=2.0.6
.ends garbled
