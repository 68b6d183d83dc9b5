current into an element that switches sign about zero and has no operating point
i1 0 b dc 0.5
r1 b 0 1meg
b1 b 0 i = 2*u(v(b)) - 1
.control
op
let vout = v(b)
print vout
.endc
.end
