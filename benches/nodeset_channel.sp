* Starting guess of the channel's main nodes, for the benches of the channel
* The kit's xhigh_po resistor turns negative at hundreds of volts, and the DC
* solver can reach that false solution on a node fed only through one.
.nodeset v(xch.xcore.vgn)=0.6 v(xch.xcore.vgp)=0.4 v(xch.xcore.n1_gate)=0.9 v(xch.xcore.p1_gate)=0.6
.nodeset v(in)=0.75 v(xch.xcore.a)=1.1 v(xch.xcore.b)=0.38 v(xch.xcore.n2)=0.43 v(xch.xcore.p2)=1.0
.nodeset v(out)={vref} v(xch.outb)={vref} v(xch.xcore.lcc)=0.9
