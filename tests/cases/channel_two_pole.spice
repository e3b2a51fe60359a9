* Ideal channel for the pulse bench's test: a current conveyor into 16.5 kOhm and two 10 ns poles.
.subckt channel in out vref vdd vss

* input held at 0.75 V, its current sensed
Vsense in 0 0.75

* inverting transresistance
Hconvert converted 0 Vsense -16.5k

* two poles of 10 ns
Rfirst converted first 1k
Cfirst first 0 10p
Efirst first_buffered 0 first 0 1
Rsecond first_buffered second 1k
Csecond second 0 10p

* output around vref
Eout out vref second 0 1

.ends channel
