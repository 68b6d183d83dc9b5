core box TC without (0) and with (1) the res_xhigh_po body coefficient, ideal amplifier
.lib @models@ tt
.param tcone=0 tctwo=0

* the card's body coefficient at tt, as ngspice would apply it if the body were not an expression
.model rbody r tc1={tcone} tc2={tctwo} tnom=25

* amplifier, a testbench element only
* its output is floored at 1 v, since the ideal loop also balances at a few pa set by gmin
bamp vref 0 v = max(1e5*(v(va)-v(vb)), 1.0)

r2a vref va rbody r=210k
r2b vref vb rbody r=210k
r1 vb ve2 rbody r=21.8k

xq1 0 0 va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 0 0 ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* the default reltol lets vref wander by about 1 mv
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
let rone = 21.8e3
foreach ratio 9632 9445
  foreach body 0 1
    setplot const
    let tcfirst = -2.47e-3 * $body
    let tcsecond = 2.7e-6 * $body
    * altermod takes one parameter a call and drops a second one silently
    altermod rbody tc1 = tcfirst
    altermod rbody tc2 = tcsecond
    let rtwo = $ratio * rone / 1000
    alter r2a r = rtwo
    alter r2b r = rtwo
    dc temp -40 125 5
    let vref = v(vref)
    let tc = 1e6 * (vecmax(vref) - vecmin(vref)) / (mean(vref) * 165)
    let cold = v(va)[0] - v(va)[13]
    let hot = v(va)[33] - v(va)[13]
    echo "tc_{$ratio}_{$body} = $&tc"
    echo "veb_cold_{$ratio}_{$body} = $&cold"
    echo "veb_hot_{$ratio}_{$body} = $&hot"
    destroy all
  end
end
.endc
.end
