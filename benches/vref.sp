bandgap reference voltage at the operating point
xdut vdd 0 vref bandgap
vsupply vdd 0 {vdd}
cload vref 0 1p

* the operating point is the end of a sweep of the supply from zero, each point solved from the
* last. a direct operating point from a nodeset failed its first newton steps at every cold corner,
* and gmin or source stepping then drove a res_xhigh_po body past ngspice's range in some mismatch
* samples, an error that voids the run. the start-up leaves the block no zero state on the way
.dc vsupply 0 {vdd} 0.02
.options reltol=1e-6

.control
set numdgt=10
run
let last = length(v(vdd)) - 1
let vref = v(vref)[last]
let supply = v(vdd)[last]

* a sweep that ends off the supply prints no vref, which voids the run
if abs(supply - @vsupply[dc]) > 1e-6
  echo vref: the sweep ends at $&supply V, off the supply
  let vref = 0
end
print vref
.endc
.end
