set kit sky130A
array set levels {h 0.5 d 1 t 2}
set char_current 2.5e-6
