* made-up matching constants with a garbled value
.param
+ sw_mm_tox_lv = {3.0e-03*sw_tox_lv_nom} ;  oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02x ;  Pmos LowVt VT
