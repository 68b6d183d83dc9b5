* pnp_array with one Q2 unit lost, written for the delta VEB test
.subckt pnp_array e1 e2 vss
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
