* paths, a small netlist in the form Magic extracts with rc, written for the tests of the path resistance
.subckt paths vss
X1 s__a p__a m__a u__a sky130_fd_pr__nfet_01v8 w=1 l=1
X2 s p m u__b sky130_fd_pr__nfet_01v8 w=1 l=1
X3 m__b m__c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 s__a s__b 3
Rw1 s__b s__c 4
Rw2 s__c s 5
Rw3 p__a p 6
Rw4 p__a p 3
Rw5 m__a m__b 10
Rw6 m__a m__c 20
Rw7 m__b m 20
Rw8 m__c m 10
Rw9 m__b m__c 50
Rw10 u__a u 1
Rw11 u__b u__c 1
Cw0 s vss 1e-15
.ends paths
