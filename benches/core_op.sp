FCICON core operating point

Vdd vdd 0 {vdd}
Vss vss 0 0
Vouta outa 0 0.92
Voutb outb 0 0.92
Xcore in outa outb vdd vss fcicon

.control
set noaskquit
save all @m.xcore.xmni.msky130_fd_pr__nfet_03v3_nvt[id]
op
* node voltages
echo "v_in = $&v(in)"
let va = v(xcore.a)
let vb = v(xcore.b)
echo "v_a = $&va"
echo "v_b = $&vb"
echo "v_outa = $&v(outa)"
echo "v_outb = $&v(outb)"
.endc
.end
