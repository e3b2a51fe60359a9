* Ideal channel for the noise bench's test: a current conveyor behind a series resistor whose thermal noise is the white series noise of equation 8.
.subckt channel in out vref vdd vss

* series noise source and input held at 0.75 V
Rseries in held {series_ohm}
Vsense held 0 0.75

* inverting transresistance, noiseless
Hconvert converted 0 Vsense -16.5k
Eout out vref converted 0 1

.ends channel
