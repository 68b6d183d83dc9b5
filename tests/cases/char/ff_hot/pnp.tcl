set corner {name ff_hot process ff vdd 1.98 temp 125 res low cap low}
set current 2.5e-6
set samples {1 {{27 2.5e-6 0.7036}} 8 {{27 2.5e-6 0.6491}}}
set fit {1 {i0 2.5e-6 vg0 1.11 veb0 0.7036 xti 5.6 n 1.0 n1 0.0 q 0.0 is 6e-18 residual 7e-6}}
