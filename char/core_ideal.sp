bandgap core with an ideal amplifier, the kit's PNPs and the sized res_xhigh_po segments
@models@
.param offset=0

* amplifier, a testbench element only. it balances va - vb = offset; its output is floored
* at 1 v, since the ideal loop also balances at a few pa set by gmin
bamp vref 0 v = max(1e5*(v(va)-v(vb)-offset), 1.0)

* branch currents, read through 0 v sources at the PNP emitters
vone va e1 0
vtwo ve2 e2 0

@resistors@

xq1 0 0 e1 @device@
xq2_1 0 0 e2 @device@
xq2_2 0 0 e2 @device@
xq2_3 0 0 e2 @device@
xq2_4 0 0 e2 @device@
xq2_5 0 0 e2 @device@
xq2_6 0 0 e2 @device@
xq2_7 0 0 e2 @device@
xq2_8 0 0 e2 @device@

* the default reltol lets vref wander by about 1 mv
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set numdgt=10
dc temp @tstart@ @tstop@ @tstep@
let sweep = "temp-sweep"
let points = length(sweep)
print points
let i = 0
while i < points
  let temp_$&i = sweep[i]
  let vref_$&i = v(vref)[i]
  let ione_$&i = i(vone)[i]
  let itwo_$&i = i(vtwo)[i]
  print temp_$&i vref_$&i ione_$&i itwo_$&i
  let i = i + 1
end
destroy all

* offset of the amplifier, each way
option temp = 27
alterparam offset = @offset@
reset
op
let vref_plus = v(vref)
print vref_plus
destroy all
alterparam offset = -@offset@
reset
op
let vref_minus = v(vref)
print vref_minus
.endc
.end
