log of a divider output that is shorted to ground
vin in 0 dc 1.8
r1 in out 3k
r2 out 0 1k
vshort out 0 dc 0
.control
op
let vout = ln(v(out)/v(in))
print vout
.endc
.end
