* a stand-in for the block: vref follows the temperature with a slope, an optional jump above 47.5 C
* and an offset, reaches its value once the supply passes 1 v, and the drops across R2a and R2b
* differ by a set share
.param slope=1e-5 jump=0 base=1.2 spread=0
.subckt bandgap vdd vss vref
bref vref vss v = (base + slope * (temper - 27) + jump * (temper > 47.5)) * min(v(vdd), 1)
bva va vss v = v(vref) - 0.5
bvb vb vss v = v(vref) - 0.5 * (1 + spread)
.ends bandgap
