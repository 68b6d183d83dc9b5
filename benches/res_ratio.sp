res_array resistances at the core's operating point
.lib @models@ tt
.include @netlist@
.temp @temp@

xarray vref va vb ve2 0 res_array
vvref vref 0 dc @vref@
vva va 0 dc @va@
vvb vb 0 dc @vb@
vve2 ve2 0 dc @ve2@

.control
set numdgt=10
op
* current flows from each source's node into the array at vref and out of it elsewhere
let r2a = (v(vref) - v(va)) / i(vva)
let r2b = (v(vref) - v(vb)) / (i(vvb) + i(vve2))
let r1 = (v(vb) - v(ve2)) / i(vve2)
print r2a
print r2b
print r1
.endc
.end
