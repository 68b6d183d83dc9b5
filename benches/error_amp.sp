error amplifier in the bandgap core, @title@
@models@
.include @amp@
.include @res@
.include @pnp@

vsupply vdd_f 0 @supply@

* supply and bias currents of the amplifier, read through 0 v sources
vamp vdd_f amp_vdd 0
vbias bias_feed bias_in 0
lbias bias_in bias 1e-12

* pass device, the copy that feeds the amplifier's bias input, and the compensation
@pass@
xcomp_c g comp @capacitor@
xcomp_r comp vref 0 @resistor@

* loop break at the amplifier output, and an input source for the amplifier's own gain
vprobe out g dc 0 ac 0
iprobe 0 g dc 0 ac 0
vsignal vb amp_inp dc 0 ac 0
vreturn va amp_inn dc 0 ac 0

xamp amp_vdd 0 amp_inp amp_inn out bias error_amp
xres vref va vb ve2 0 res_array
vone va e1 0
vtwo ve2 e2 0
xpnp e1 e2 0 pnp_array
cload vref 0 1p

.nodeset v(vref)=1.22 v(g)=@gate@ v(out)=@gate@ v(va)=0.7 v(vb)=0.7

* the default reltol lets the input offset wander by microvolts. reltol 1e-7 failed gmin and
* source stepping on the extracted amplifier and ended in ngspice's transient fallback
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set numdgt=10
@control@
.endc
.end
