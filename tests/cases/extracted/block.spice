* bandgap, a small netlist in the form Magic extracts with rc, written for the tests of the extracted block
.subckt other va vb
X0 va vb vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends other
.subckt bandgap vdd vss vref
Xq1 vss vss va__q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_1 vss vss ve2__q1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_2 vss vss ve2__q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_3 vss vss ve2__q3 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_4 vss vss ve2__q4 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_5 vss vss ve2__q5 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_6 vss vss ve2__q6 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_7 vss vss ve2__q7 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2_8 vss vss ve2__q8 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd1 vss vss vss__d1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xd2 vss vss vss__d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xa1 vref__a a_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xa2 va__r a_1_2__h vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xb1 b_1_2 vref__b vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xb2 vb__r2 b_1_2 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xr1 vb__r1 net_5_5_7_395 vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xr2 net_5_5_7_395__a_1_2t0 ve2__r1 vss sky130_fd_pr__res_xhigh_po_2p85
+ l=14.95
Xrd1 vss vss vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xrf1 vdd vdd_f vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Xcr1 comp vref__c vss sky130_fd_pr__res_xhigh_po_0p69 l=28
Xcc1 g comp sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xcf1 vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xn1 d2 va__a tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.19625 pd=8.54
+ as=1.19625 ps=8.54 w=8.25 l=8
Xn2 tail va__b d2 vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=8
Xp1 d1 vb__a tail vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=8
Xp2 tail vb__b d1 vss sky130_fd_pr__nfet_01v8_lvt w=8.25 l=8
Xpass vref g vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=2 l=4
Xsu_p su__d vref__g vdd_f vdd_f sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
Xsu_n su vref__g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12
Xsu_pull g su__g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
Rw0 va__a va 2
Rw1 va__b va 2
Rw2 va va__q1 3
Rw3 va va__r 5
Rw4 vb__a vb 3
Rw5 vb__b vb 3
Rw6 vb vb__r1 2.5
Rw7 vb vb__r2 7
Rw8 net_5_5_7_395 net_5_5_7_395__a_1_2t0 0.7
Rw9 a_1_2 a_1_2__h 0.7
Rw10 ve2__r1 ve2 1
Rw11 ve2 ve2__q1 8
Rw12 ve2 ve2__q2 8
Rw13 ve2 ve2__q3 8
Rw14 ve2 ve2__q4 8
Rw15 ve2 ve2__q5 8
Rw16 ve2 ve2__q6 8
Rw17 ve2 ve2__q7 8
Rw18 ve2 ve2__q8 8
Rw19 vref vref__a 4
Rw20 vref vref__b 4
Rw21 vref vref__c 6
Rw22 vref vref__g 9
Rw23 su su__d 1.5
Rw24 su su__g 1.5
Rw25 vss vss__d1 20
Rw26 vss vss__d2 20
Cw0 va vss 1.5e-15
Cw1 vb__r1 ve2__r1 2.2e-16
Cw2 su vss 4e-16
Cw3 su__g g 1f
Cw4 g vss 3.1e-15
.ends bandgap
