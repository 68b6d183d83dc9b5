* pnp_array cut off before its end
.subckt pnp_array e1 e2 vss
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss e2 sky130_fd_
