divider with a resistor line that lacks a node
vin in 0 dc 1.8
r1 in 3k
r2 in out 1k
r3 out 0 1k
.control
op
let vout = v(out)
print vout
.endc
.end
