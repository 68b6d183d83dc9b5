pnp_05v5 emitter voltage of one and eight units over temperature at several emitter currents
@models@
.param idesign=@current@

* one unit and eight units in parallel at each current, base and collector on ground as in the core
@instances@

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
* print keeps ten digits, as a fit of microvolts needs
set numdgt=10
dc temp @tstart@ @tstop@ @tstep@
let sweep = "temp-sweep"
let points = length(sweep)
print points
let i = 0
while i < points
  let temp_$&i = sweep[i]
  print temp_$&i
  foreach node @nodes@
    let veb_{$node}_$&i = v($node)[i]
    print veb_{$node}_$&i
  end
  let i = i + 1
end
.endc
.end
