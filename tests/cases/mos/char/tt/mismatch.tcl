# made-up MOS pairs for the tests
set corner {name tt process tt vdd 1.8 temp 27 res nom cap nom}
set pairs 200
set pelgrom {sky130_fd_pr__nfet_01v8_lvt {avt 0.0078 abeta 0.0015 areas {4 36 256} sizes {{4 1} {12 3} {32 8}} sigmas {{0.0039 0.00046} {0.0013 0.0003} {0.00049 0.0001}} pairs 200 rho -0.96}}
