bandgap block on its extracted netlist, @title@
@models@
.include @netlist@
.global release

vsupply vdd 0 @supply@
xdut vdd 0 vref bandgap
cload vref 0 1p
@release@

* the block has a zero state, so an operating point starts from the working point
.nodeset v(vref)=1.22 v(xdut.va)=0.7 v(xdut.vb)=0.7 v(xdut.ve2)=0.65 v(xdut.comp)=1.22
+ v(xdut.vdd_f)=@filtered@ v(xdut.g)=@gate@ v(xdut.bias)=0.95 v(xdut.su)=0

.options reltol=1e-6 @options@

.control
set numdgt=10
@control@
.endc
.end
