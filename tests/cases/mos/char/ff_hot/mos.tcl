# made-up MOS characterisation with a garbled row
set corner {name ff_hot process ff vdd 1.98 temp 125 res low cap low}
set lengths {1 2}
set width 10
set vds 0.4
set gmid {sky130_fd_pr__nfet_01v8_lvt {1 {{1e-9 30.0 0.2} {1e-8 27.0x 0.3} {1e-7 22.0 0.4} {1e-6 14.0 0.5}} 2 {{1e-9 31.0 0.19} {1e-6 15.0 0.49}}}}
set vt {sky130_fd_pr__nfet_01v8_lvt {1 0.48 2 0.46}}
