* Case of the resistor noise bench: one res_xhigh_po from a node to ground, its line continued twice across a comment.
XR node 0
+ 0 sky130_fd_pr__res_xhigh_po_0p35
* length in um
+ l=200
