MOS matched pairs of each device at several gate areas, with the kit's mismatch
@models@

* every instance of a kit transistor draws its own threshold. sources and bodies on ground, and the
* pfets' gate and drain at the nfets' negated
vgate gate 0 @vgs@
egate gate_p 0 gate 0 -1
vdrain drain 0 @vds@
edrain drain_p 0 drain 0 -1
@instances@

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set numdgt=10
option temp = @temp@

* ngspice looks each name up through the whole plot, so the plot holds one node and each figure is
* dropped once printed. with every node in the plot the prints took minutes
save gate
op
@prints@
.endc
.end
