divider asking for a node that is not there
vin in 0 dc 1.8
r1 in out 3k
r2 out 0 1k
.control
op
let vout = v(out)
let vother = v(nonode)
print vout
.endc
.end
