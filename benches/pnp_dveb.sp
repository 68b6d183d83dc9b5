pnp_array delta VEB at equal emitter currents
.lib @models@ tt
.include @netlist@
.temp @temp@

xarray e1 e2 0 pnp_array
ie1 0 e1 dc @current@
ie2 0 e2 dc @current@

.control
op
let veb1 = v(e1)
let veb2 = v(e2)
let dveb = veb1 - veb2
print veb1
print veb2
print dveb
.endc
.end
