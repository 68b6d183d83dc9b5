divider with an instance of an unknown subcircuit
vin in 0 dc 1.8
r1 in out 3k
x2 out 0 nosuchcell
.control
op
let vout = v(out)
print vout
.endc
.end
