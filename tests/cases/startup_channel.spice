* Synthetic channel for the power-up bench's method, ideal elements only.
* Each probed node is its settled value times vdd over 1.5 V, so the DC point
* at full supply gives the settled values. After 10 us the reference stands
* 1 % high, Mp1's drop 3 % high and Mn1's 5 % low. out stands 40 mV above
* vref until 60 us and 13 mV below it after 62 us, lcc 4 mV above its
* settled 0.9 V, and the preset falls through half the supply at 27 us.
* Leakage fed into the input node raises out by 1 mV per uA.

.subckt channel in out vref vdd vss
Xcore vdd vss vref out in core
Rin in vss 1meg
.ends channel

.subckt core vdd vss vref out in
Bref ref_gate vss V = v(vdd)/1.5*0.5*(1 + 0.01*(time > 10u))
Bp1 mp1_source_1 vss V = v(vdd) - v(vdd)/1.5*0.3*(1 + 0.03*(time > 10u))
Bn1 mn1_source_1 vss V = v(vdd)/1.5*0.3*(1 - 0.05*(time > 10u))
Blcc lcc vss V = v(vdd)/1.5*0.9 + 4m*(time > 10u)
Bout out vss V = v(vref) + 40m - 53m*min(max((time - 60u)/2u, 0), 1) + 1m*v(in)
Bpreset preset vss V = v(vdd)*min(max((28u - time)/2u, 0), 1)
Bpreset_n preset_n vss V = v(vdd) - v(preset)
.ends core
