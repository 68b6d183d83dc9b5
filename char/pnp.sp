pnp_05v5 emitter voltage of one and eight units over temperature at three emitter currents
@models@
.param idesign=@current@

* one unit, base and collector on ground as in the core
i1h 0 e1h dc {idesign/2}
i1d 0 e1d dc {idesign}
i1t 0 e1t dc {2*idesign}
xq1h 0 0 e1h @device@
xq1d 0 0 e1d @device@
xq1t 0 0 e1t @device@

* eight units in parallel, each its own instance
i8h 0 e8h dc {idesign/2}
i8d 0 e8d dc {idesign}
i8t 0 e8t dc {2*idesign}
xq8h1 0 0 e8h @device@
xq8h2 0 0 e8h @device@
xq8h3 0 0 e8h @device@
xq8h4 0 0 e8h @device@
xq8h5 0 0 e8h @device@
xq8h6 0 0 e8h @device@
xq8h7 0 0 e8h @device@
xq8h8 0 0 e8h @device@
xq8d1 0 0 e8d @device@
xq8d2 0 0 e8d @device@
xq8d3 0 0 e8d @device@
xq8d4 0 0 e8d @device@
xq8d5 0 0 e8d @device@
xq8d6 0 0 e8d @device@
xq8d7 0 0 e8d @device@
xq8d8 0 0 e8d @device@
xq8t1 0 0 e8t @device@
xq8t2 0 0 e8t @device@
xq8t3 0 0 e8t @device@
xq8t4 0 0 e8t @device@
xq8t5 0 0 e8t @device@
xq8t6 0 0 e8t @device@
xq8t7 0 0 e8t @device@
xq8t8 0 0 e8t @device@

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
  foreach node e1h e1d e1t e8h e8d e8t
    let veb_{$node}_$&i = v($node)[i]
    print veb_{$node}_$&i
  end
  let i = i + 1
end
.endc
.end
