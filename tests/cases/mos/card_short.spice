* made-up matching constants without the pfet
.param
+ sw_mm_tox_lv = {3.0e-03*sw_tox_lv_nom} ;  oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.000e-03 ;  Nmos LowVt VT
