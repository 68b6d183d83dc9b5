set kit sky130A
set res_widths {0.35 0.69
