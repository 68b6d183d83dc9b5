mismatch draw that repeats only with a fixed seed
.param drawn=agauss(0, 1, 1)
v1 a 0 {1 + drawn}
r1 a 0 1k
.control
set numdgt=10
op
let value = v(a)
print value
.endc
.end
