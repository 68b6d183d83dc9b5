* res_array with the trim segment of R2a 0.3 um short, so R2a / R1 is about 0.1% low
.subckt res_array vref va vb ve2 vss
xr_d0 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a1 vref a_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a2 a_2_3 a_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b9 b_8_9 b_9_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b10 b_10_11 b_9_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a18 a_18_19 a_17_18 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b11 b_10_11 b_11_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b8 b_8_9 b_7_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a17 a_16_17 a_17_18 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b7 b_6_7 b_7_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a16 a_16_17 a_15_16 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a15 a_14_15 a_15_16 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b12 b_12_13 b_11_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b13 b_12_13 b_13_14 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a3 a_2_3 a_3_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b6 b_6_7 b_5_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a4 a_4_5 a_3_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b19 b_18_19 vb vss sky130_fd_pr__res_xhigh_po_2p85 l=12.7500
xr_a14 a_14_15 a_13_14 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b5 b_4_5 b_5_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_r1 r_1_2 vb vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_r2 r_1_2 ve2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a5 a_4_5 a_5_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b14 b_14_15 b_13_14 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a19 a_18_19 va vss sky130_fd_pr__res_xhigh_po_2p85 l=12.4500
xr_b4 b_4_5 b_3_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a6 a_6_7 a_5_6 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b3 b_2_3 b_3_4 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a13 a_12_13 a_13_14 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a12 a_12_13 a_11_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b15 b_14_15 b_15_16 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b16 b_16_17 b_15_16 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a7 a_6_7 a_7_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b17 b_16_17 b_17_18 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a8 a_8_9 a_7_8 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a11 a_10_11 a_11_12 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b18 b_18_19 b_17_18 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a10 a_10_11 a_9_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_a9 a_8_9 a_9_10 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b2 b_2_3 b_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_b1 vref b_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
xr_d41 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=14.9500
.ends res_array
