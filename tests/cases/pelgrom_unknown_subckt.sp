* a subcircuit that is not defined
V1 a 0 1
X1 a 0 no_such_subcircuit
.control
op
quit
.endc
.end
