* Synthetic channel for the leakage bench's method, ideal elements only.
* Its gain rises by 6 % with 10 uA fed into the input node and by 2 % with
* 10 uA drawn out, and outb leaves vref by 20 mV at +25 uA and at -18 uA.

.subckt channel in out vref vdd vss

* input node held at 0.7 V
* Vsense carries every current that the bench feeds into the input node.
Vsense in hold DC 0
Vhold hold vss DC 0.7

* leakage level, the DC part of that current, one volt per ampere
Blevel vss level I = i(vsense)
Rlevel level vss 1
Clevel level vss 1

* signal current through the 18.6 ns output pole
Bsignal vss shaped I = i(vsense) - v(level)
Rshaped shaped vss 16.5k
Cshaped shaped vss 1.125p

* inverting output whose gain depends on the leakage
Bout out vss V = v(vref) - v(shaped)*(1 + 2e3*v(level) + 4e8*v(level)*v(level))

* sense node of the loop, held at vref between -16 uA and +23 uA
Boutb outb vss V = v(vref) - 1e4*max(v(level) - 23e-6, 0) + 1e4*max(-v(level) - 16e-6, 0)
Routb outb vss 1meg

.ends channel
