* Case of the resistor noise bench: the same resistor as the kit's wrapper and as the bare device.
XW node 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=200
XB node 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=200
