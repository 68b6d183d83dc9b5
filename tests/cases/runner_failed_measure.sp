rc step measured at a level it never reaches
vin in 0 pulse(0 1 0 1n 1n 1u 2u)
r1 in out 1k
c1 out 0 1p
.tran 1n 100n
.meas tran vout when v(out)=0.5 rise=1
.meas tran tx when v(out)=2 rise=1
.end
