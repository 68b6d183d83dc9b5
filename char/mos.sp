MOS drain current and gm of each device and length over the gate voltage, and vth at a low drain voltage
@models@

* sources and bodies on ground. the pfets' gate and drain sit at the nfets' negated, so one sweep serves both
vgate gate 0 0
egate gate_p 0 gate 0 -1
vdrain drain 0 @vds@
edrain drain_p 0 drain 0 -1
@instances@

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
* print keeps ten digits
set numdgt=10
option temp = @temp@

* ngspice looks each name up through the whole plot, so the plot holds the saved vectors alone and
* each figure is dropped once printed
save gate
@saves@
dc vgate @start@ @stop@ @step@
@vectors@
let points = length(gate)
print points
let i = 0
while i < points
  let vgs_$&i = gate[i]
  print vgs_$&i
  unlet vgs_$&i
  foreach curve @curves@
    let id_{$curve}_$&i = id_{$curve}[i]
    print id_{$curve}_$&i
    unlet id_{$curve}_$&i
    let gm_{$curve}_$&i = gm_{$curve}[i]
    print gm_{$curve}_$&i
    unlet gm_{$curve}_$&i
  end
  let i = i + 1
end

* BSIM4 takes vth from the drain and body voltages alone. the gate is held low so that no series
* drop moves the drain voltage
alter vdrain dc = @vt_vds@
alter vgate dc = @vt_vgs@
op
@thresholds@
.endc
.end
