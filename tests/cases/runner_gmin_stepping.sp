far root that only source stepping finds, beside a node singular at zero
i1 0 c dc 2.8
b1 c 0 i = atan(v(c) - 5) + atan(5)
r1 c 0 1k
i2 0 d dc 1m
b2 d 0 i = v(d)*v(d)*v(d) - 1m
.control
op
let vout = v(c)
print vout
.endc
.end
