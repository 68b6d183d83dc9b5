* segment, one res_xhigh_po of the block in the form Magic extracts, written for the body coefficient test
.subckt segment top foot vss
X0 top foot vss sky130_fd_pr__res_xhigh_po_2p85 l=14.95
Cw0 top vss 1.2e-15
.ends segment
