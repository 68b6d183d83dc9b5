divider with an include that is not there
.include nothere.spice
vin in 0 dc 1.8
r1 in out 3k
r2 out 0 1k
.control
op
let vout = v(out)
print vout
.endc
.end
