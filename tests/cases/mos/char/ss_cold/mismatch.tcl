# made-up MOS pairs with an entry short of A_beta
set corner {name ss_cold process ss vdd 1.62 temp -40 res high cap high}
set pairs 200
set pelgrom {sky130_fd_pr__nfet_01v8_lvt {avt 0.0078 areas {4 36 256} sizes {{4 1} {12 3} {32 8}} sigmas {{0.0039 0.00046} {0.0013 0.0003} {0.00049 0.0001}} pairs 200 rho -0.96}}
