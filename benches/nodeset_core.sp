* Starting guess of the core's main nodes, for the benches of the core alone
* These are the guesses of the channel's benches one level up. The kit's
* xhigh_po resistor turns negative at hundreds of volts, and the DC solver can
* reach that false solution on a node fed only through one.
.nodeset v(xcore.vgn)=0.6 v(xcore.vgp)=0.4 v(xcore.n1_gate)=0.9 v(xcore.p1_gate)=0.6
.nodeset v(in)=0.75 v(xcore.a)=1.1 v(xcore.b)=0.38 v(xcore.n2)=0.43 v(xcore.p2)=1.0
.nodeset v(outa)={vref} v(outb)={vref} v(xcore.lcc)=0.9
