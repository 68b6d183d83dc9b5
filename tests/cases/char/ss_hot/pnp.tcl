set corner {name ss_cold process ss vdd 1.62 temp -40 res high cap high}
set current 2.5e-6
set samples {1 {{27 2.5e-6 0.7036}} 8 {{27 2.5e-6 0.6491}}}
set fit {1 {i0 2.5e-6 vg0 1.11 veb0 0.7036 xti 5.6 n 1.0 n1 0.0 q 0.0 is 6e-18 residual 7e-6} 8 {i0 2.5e-6 vg0 1.11 veb0 0.6491 xti 5.6 n 1.0 n1 0.0 q 0.0 is 4.8e-17 residual 6e-6}}
