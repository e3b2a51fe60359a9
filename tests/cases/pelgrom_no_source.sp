* a sweep of a source that is not in the circuit
V1 a 0 1
R1 a 0 1k
.control
dc v2 0 1 0.1
quit
.endc
.end
