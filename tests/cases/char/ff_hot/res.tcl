set corner {name ff_hot process ff vdd 1.98 temp 125 res low cap low}
set current 2.5e-6
set level 0.9
set table {1.41 {2 {27 3001} 5 {27 7430.5} 10 {27 14813} 20 {27 29578}}}
set fit {1.41 {slope {1476.5 0.0 0.0} intercept {48.0 -1.4e-3 -3.7e-5} residual 1.5e-4}}
