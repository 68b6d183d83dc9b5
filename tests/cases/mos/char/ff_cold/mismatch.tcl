# made-up MOS pairs without their Pelgrom entries
set corner {name ff_cold process ff vdd 1.98 temp -40 res low cap low}
set pairs 200
