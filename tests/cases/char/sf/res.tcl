set corner {name sf process sf vdd 1.8 temp 27 res nom cap nom}
set current 2.5e-6
set level 0.9
set fit {1.41 {slope {1476.5 0.0 0.0} intercept {48.0 -1.4e-3 -3.7e-5} residual 1.5e-4}}
