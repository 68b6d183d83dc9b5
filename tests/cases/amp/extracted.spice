* a small netlist in the form Magic extracts, written for the amplifier bench's tests
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
.subckt error_amp vdd vss inp inn out bias
X0 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2
+ as=1 ps=2 w=8.25 l=8
X1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=8
X2 out x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=16
X3 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=20
R0 out out_1 12.5
C0 out vss 1.2f
.ends
