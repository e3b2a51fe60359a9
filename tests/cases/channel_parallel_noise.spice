* Ideal channel for the noise bench's test: a current conveyor with a resistor across its input, whose thermal noise is the white parallel noise of equation 9.
.subckt channel in out vref vdd vss

* input held at 0.75 V, parallel noise source at the same level
Vsense in 0 0.75
Rparallel in level {parallel_ohm}
Vlevel level 0 0.75

* inverting transresistance, noiseless
Hconvert converted 0 Vsense -16.5k
Eout out vref converted 0 1

.ends channel
