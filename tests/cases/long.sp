rc transient far longer than its time-out
vin in 0 pulse(0 1 0 1n 1n 1u 2u)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10m
let vout = v(out)
print vout[0]
.endc
.end
