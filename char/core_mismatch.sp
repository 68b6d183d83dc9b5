copies of the bandgap core with an ideal amplifier, the sized res_xhigh_po segments and their mismatch
@models@

* every instance of a kit resistor draws its own mismatch. the PNPs get mult so large that
* theirs vanishes, since the kit's mult only scales the PNP's mismatch, and this run is of the resistors alone
.subckt core vref
bamp vref 0 v = max(1e5*(v(va)-v(vb)), 1.0)
@resistors@
xq1 0 0 va @device@ mult=1e8
xq2_1 0 0 ve2 @device@ mult=1e8
xq2_2 0 0 ve2 @device@ mult=1e8
xq2_3 0 0 ve2 @device@ mult=1e8
xq2_4 0 0 ve2 @device@ mult=1e8
xq2_5 0 0 ve2 @device@ mult=1e8
xq2_6 0 0 ve2 @device@ mult=1e8
xq2_7 0 0 ve2 @device@ mult=1e8
xq2_8 0 0 ve2 @device@ mult=1e8
.ends core

@copies@

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set numdgt=10
option temp = 27
op
@prints@
.endc
.end
