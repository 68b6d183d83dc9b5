# Characterisation and sizing

`antler` sizes the bandgap core from the kit's devices as ngspice 45 evaluates them. It measures the PNP, res_xhigh_po and three MOS devices at the seven locked corners, fits each, solves the core's resistors from the bandgap equations with the fits, and solves the error amplifier's input pair from the offset budget. The sizes go to `build/design/bandgap.sizes.tcl`, and the committed copy `design/bandgap.sizes.tcl` is the one that later steps read. signoff's `[[rebuilt]]` entry holds the two equal.

| Command | Reads | Writes |
|---|---|---|
| `make characterise` | `char/pnp.sp`, `char/res.sp`, `char/mos.sp`, `char/mos_pairs.sp`, `design/bandgap.tcl`, the corners of `signoff/bandgap.limits.toml`, the kit | `build/char/CORNER/pnp.tcl`, `build/char/CORNER/res.tcl`, `build/char/CORNER/mos.tcl`, `build/char/tt/mismatch.tcl` |
| `make size` | `design/bandgap.tcl`, `design/error_amp.tcl`, `design/core.tcl`, `design/bandgap.wiring.tcl`, `design/bandgap.offset.tcl`, `design/bandgap.block.tcl`, `build/char/` | `build/design/bandgap.sizes.tcl`, `build/report/sizing.md` |
| `make predictions` | `design/bandgap.sizes.tcl`, `build/char/`, `char/core_ideal.sp`, `char/core_mismatch.sp` | `build/report/predictions.md` |

`make` runs the first two. `make characterise` runs one corner a job with as many jobs as cores. Its time is given with the MOS characterisation below. `make size` took 30 s on this machine on 2026-12-25, with 14 ngspice runs of the core among it. Every deck runs through the one ngspice runner, in its own folder under `build/run/`, with one thread and seed 1.

## Characterisation

Each corner's deck loads the kit's process section with the corner's res and cap files swapped in, as signoff does, since the kit pairs its passive corners only with typical transistors. The PNP's saturation current follows the resistor corner (DR14), so both sweeps run at all seven corners.

### PNP

`char/pnp.sp` drives the emitter of one unit and of eight units of sky130_fd_pr__pnp_05v5_W3p40L3p40 with base and collector on ground, as in the core. Each unit is an instance of its own. The emitter current takes nine values a quarter octave apart, from half to twice the design current of 2.5 uA, and the temperature runs from -40 to 125 C in 5 C steps. The core's branch currents lie within that span at every corner and temperature. The tool fits one model to each unit count at each corner.

    VEB(T, I) = VG0 (1 - T/T0) + VEB0 T/T0 - XTI VT ln(T/T0)
              + VT (N x + N1 x d + Q x² + Q1 x² d + N2 x d² + C x³) + K2 d² + K3 d³

Here x = ln(I/I0), d = (T - T0)/T0, T0 = 300.15 K, I0 is the design current and VT = kT/q. VG0, XTI and IS = I0 exp(-VEB0 / (N VT0)) are the textbook terms, so the curvature term is measured. The other terms take up the rest of the card's dependence on current and temperature, which the first six left up to 10 uV off ngspice between three sampled currents. The step fails when a fit is more than 3 uV off any sample, since a microvolt of ΔVEB is about ten at vref. The fits of `make characterise` are at most 1.7 uV off.

### Resistor

`char/res.sp` drives the design current through res_xhigh_po of each width (0.35, 0.69, 1.41, 2.85 and 5.73 um) and of lengths 2, 5, 10, 20 and 40 um into a foot held at 0.9 V, at -40, 27, 80 and 125 C. At each temperature the tool fits R(l) = s l + h, where s is the body per um of length and h is the two heads less the body's length offset. Each part then gets p(T) = p27 (1 + a ΔT + b ΔT²) through -40, 27 and 125 C, and the 80 C point must agree with it. The step fails when a point is more than 0.2% off either fit.

The card scales the body by a substrate factor of the voltage at the device's second terminal, which in every deck and in the core's netlists is the lower end, the foot. The deck therefore also holds a 20 um segment of each width at 27 C with its foot at 0.5, 0.9 and 1.3 V, and the tool fits the body's change per volt of the foot, k, with the same 0.2% limit on the straight line. It is -5.30e-4 per V at 2.85 um. The core's resistor nodes span about 0.5 to 1.22 V, and their feet move with temperature, so k moves the ratio by about 0.008% over the sweep.

ngspice 45 does not apply the body's temperature coefficient (DR13), so the slope's a comes out below 2e-10 per K and its b below 1e-11 per K². Only the heads change with temperature in simulation.

### MOS

The error amplifier's devices, sky130_fd_pr__nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt, are characterised for its sizing. `char/mos.sp` holds one device of W = 10 um of each at each length the amplifier may use, 1, 2, 4, 8 and 16 um, with source and body on ground and |VDS| = 0.4 V, at the corner's own temperature. The gate sweeps -0.3 to 1.8 V in 10 mV steps, negated for the pfet. ID and gm are ngspice's own figures of the kit's transistor, `@m...[id]` and `@m...[gm]`, so the simulator's gmin across the drain junction stays out of the current.

Each device and length keeps rows {id_per_square gm_over_id vgs}, where id_per_square is ID L / W in A and vgs is signed as the device sees it, negative for the pfet. The rows run from the last point under 1 nA per square to the first over 100 uA. At |VDS| = 0.4 V the pfet reaches only 24 to 45 uA per square at |VGS| = 1.8 V, so its rows end with the sweep. The step fails when a sweep starts above 1 nA or ends below 10 uA per square, when a gm/ID exceeds q/kT, when the current does not rise from row to row, and on a garbled or missing figure.

The threshold of each device and length is ngspice's vth at |VDS| = 0.05 V and |VGS| = 0.3 V, stored negative for the pfet. The card's mismatch shifts exactly this quantity, so the threshold and its mismatch are read the same way. BSIM4 takes vth from the drain and body voltages alone, and the low gate keeps the series resistance from moving the drain. In runs of the sweep made while the deck was written, vth at |VGS| of 0, 0.3 and 0.6 V agreed within 50 uV at ff_hot and ss_cold.

`char/mos_pairs.sp` runs at the mismatch corner, tt, with the kit's tt_mm section at 27 C. It holds 200 pairs of each device at each of three sizes of W/L = 4, 4/1, 12/3 and 32/8 um, so W L is 4, 36 and 256 um², in one operating point at |VGS| = 0.9 V and |VDS| = 0.4 V. Every instance draws its own threshold. The tool takes ΔVT of a pair as the difference of the two devices' vth. It takes Δβ/β as the difference of their currents over the mean, with the threshold's part, gm/ID times ΔVT, added back. The sample sigma of 200 pairs carries about 5% of sampling error.

The tool fits σ(ΔVT) = A_VT / sqrt(W L) and σ(Δβ/β) = A_β / sqrt(W L), with W and L in um, by least squares of σ sqrt(W L) over the three sizes, so that each size counts by its relative error. The step fails when one size lies more than 25% of A_VT off the A_VT fit. That allows the sampling error and the factor by which the card scales nfet_01v8's draw with geometry, 1.10 at 4/1 um. The A_β fit is held to 0.5% um in absolute terms, since A_β may be near zero.

| File | Keys |
|---|---|
| `build/char/CORNER/mos.tcl` | `corner`, `lengths`, `width`, `vds`, `gmid` (device, then length, then rows), `vt` (device, then length, then volts) |
| `build/char/tt/mismatch.tcl` | `corner`, `section`, `pairs`, `pelgrom` (device, then `avt` in V um, `abeta` in fraction um, `areas`, `sizes` as {W L}, `sigmas` as {σ(ΔVT) σ(Δβ/β)} for each area, `pairs`, `rho`, `avt_residual`, `abeta_residual`) |

`antler::char::load_mos` reads and checks both. `antler::char::gm_over_id` and `antler::char::gate_voltage` interpolate one device and length's rows at an id_per_square, linearly in the log of the current, and fail outside the rows.

The Pelgrom coefficients below are from `taskset -c 0,1 make -j2 characterise` with ngspice 45 and a fresh `build/char/`, on 2026-12-25. The whole characterisation, PNP, resistor and MOS at the seven corners, took 18 s on two cores in that run. The pairs deck at tt takes about 14 s of it, and the other corners run beside it.

| Device | A_VT (mV um) | sqrt(2) sw_mm_vth0 of the card (mV um) | A_β (% um) | rho |
|---|---|---|---|---|
| nfet_01v8 | 4.99 | 4.75 | 0.070 | -0.91 |
| nfet_01v8_lvt | 7.76 | 7.72 | 0.148 | -0.96 |
| pfet_01v8_lvt | 14.58 | 15.40 | 1.95 | +1.00 |

The card draws only a threshold shift, delvto. BSIM4's mobility with mobmod = 0 depends on (Vgsteff + 2 Vth) / toxe, so the drawn shift also moves the mobility, and the current factor follows ΔVT. rho is the correlation of ΔVT with Δβ/β over all pairs. In the pfet_01v8_lvt card ua is -3.0e-9 m/V, so a higher |VT| raises the mobility and takes back about 28% of the threshold's effect on the current at |VGS| = 0.9 V. The nfets' small A_β has the other sign. The input offset of a pair is ΔVT - (ID/gm) Δβ/β, and its sigma therefore takes the correlation.

    σ²(Vos) · W L = A_VT² + (ID/gm)² A_β² - 2 rho (ID/gm) A_VT A_β

Adding the two terms as independent overstates the offset of a pfet_01v8_lvt pair in strong inversion and slightly understates that of an nfet pair.

## Equations

The core is taken with an ideal amplifier that holds va - vb at an offset Vos, zero unless stated.

| Quantity | Equation |
|---|---|
| branch currents | VEB1(I1) = VEB8(I2) + I2 R1 + Vos, I1 = I2 R2b/R2a - Vos/R2a |
| vref | VEB1(I1) + I1 R2a |
| box TC | 1e6 (max - min) / (mean · 165) over -40 to 125 C in 5 C steps (DR3) |
| gain from offset to vref | (1 + R2/R1 + VT/ΔVEB) (1 + VT/(I R2)) |

The currents are solved by Newton steps, at most 60, and the step fails if they do not settle. Each resistor is the sum of its segments, each s (1 + k (Vfoot - 0.9 V)) l + h at the corner and temperature. The feet of a resistor's segments lie along its drop from top to bottom, and the node voltages come from the solution itself, so the core is solved three times over, each pass with the resistors at the last pass's voltages.

Two temperature models of res_xhigh_po are used throughout. Model 0 is the kit as ngspice evaluates it. Model 1 adds the card's body coefficient, tc1 = -1.47e-3 - 5e-7 · rsheet and tc2 = 2.7e-6 about 25 C, to the body over its effective length, s (l - 0.0592 um), as the card does. rsheet is the measured s times the card's effective width w - 0.056 um.

The gain from offset to vref is the linearised solution of the first two rows. The form 1 + R2/R1 + (R2/R1) VT/(I R2) of the plan leaves out the second factor, about 5% (review row C2).

The equations agree with ngspice runs of the core within 0.16 ppm/C of box TC at every corner in both models, as `doc/predictions.md` shows. Before the PNP's nine currents and the foot's level were taken in, they read 0.7 to 0.9 ppm/C under ngspice (review row RV5). At tt, 0.45 ppm/C of that came from the PNP fit of three currents and 0.37 ppm/C from the resistors' feet, found by putting ngspice's own resistances and then the refitted PNP into the equations.

## Sizing

The size step solves in this order.

1. R1. Its segments are as long as needed that neither model carries more than half the core's 10 uA at ff_hot, where the current is highest. R1 has the fewest equal segments of at most 20 um, each on a 0.01 um grid.
2. The ratio. The target R2/R1, at tt and 27 C, is the one whose worst box TC over the seven corners and both models is least, with the measured block taken in as "Besides the kit" below describes. A scan from 6 to 14 and a golden-section search find it.
3. R2. Each R2 has whole segments of R1's length and at most one trim segment of another length, at least 2 um, so that the drawn ratio with all heads, taken in the core at tt and 27 C with every foot at its own voltage, lies within 0.1% of the target. Steps 2 and 3 repeat until the segments stand still, since a trim segment changes the temperature shape of R2.
4. The width. Steps 1 to 3 run at each width from the narrowest. The first width whose resistor share of the vref sigma is within 3.4 mV is taken.
5. The amplifier's input pair. The unit width, on a 0.5 um grid, is the narrowest whose pair and load together stay within 85% of the amplifier's share of the vref sigma budget, divided by the gain from offset to vref. `doc/error_amp.md` gives the budget.

The resistor share comes from the card's mismatch, 0.0464 / sqrt(w l) for a segment's body and 0.063 / sqrt(w) for its heads, and from the sensitivity of vref to each of R2a, R2b and R1, found by solving the core at ±0.1%.

The pair's share comes from the fitted Pelgrom coefficients of nfet_01v8_lvt with their correlation, as above, at the pair's own gm/ID. The load mirror enters referred to the input, its threshold mismatch through the ratio of the load's gm/ID to the pair's and its current factor's through the pair's ID/gm. Both gm/ID figures are read from the tt rows at each side's current per square, with the amplifier's currents taken from the branch current at tt and 27 C. The step fails when the load alone takes the share, or no unit up to 80 um meets it. `build/report/sizing.md` prints every share of the budget, the root sum of squares against the 10 mV of the vref_sigma row, and the largest share.

### Besides the kit

The ratio also takes in three generated files that later steps measure on the drawn block. Each is committed, and signoff's `[[rebuilt]]` entries hold it equal to the copy that its step builds under `build/design/`. `antler::sizing::extras` reads them, and `antler::bandgap::size_width` puts them into the plan and the ratio search.

| File | Holds | Written by |
|---|---|---|
| `design/bandgap.wiring.tcl` | `wiring_one` and `wiring_two`, the va-Q1 and vb-R1-Q2 paths in ohm | `make wiring`, which runs `bin/antler wiring build/extracted/bandgap.spice` |
| `design/bandgap.offset.tcl` | `amp_offset`, the amplifier's systematic offset vb - va from -40 to 125 C at each process | `make amp`, which ends in `bin/antler amp` |
| `design/bandgap.block.tcl` | `block_tc_difference`, the extracted block's box TC less the equations' at each corner, in both models | `make block`, which ends in `bin/antler block` |

The wiring and the offset enter the equations themselves. The va-Q1 path is a resistance between va and Q1's emitter, the vb-R1-Q2 path adds to R1, and the offset is taken as va - vb at each corner's process, linear between the table's temperatures. ss and ff carry the offset measured with the passives and supply of their cold corners. Both move every figure of the equations, vref, current and box TC alike.

The block's differences enter the ratio search only. At each ratio the search adds each corner and model's difference to the equations' box TC and takes the ratio whose worst sum is least. The differences are held fixed whatever the ratio, as they were measured on the block drawn with the committed sizes. Taking them in moved the ratio by about 0.1%. The step fails on a wiring that is not a resistance, on an offset table that does not rise in temperature or lacks a corner's process, and on a corner without a pair of differences.

The three files and the sizes depend on each other, since the block is drawn with the committed sizes. With the files committed on 2026-12-25, `bin/antler size` gives back the committed sizes, and `bin/antler block` on the block drawn with them writes back the committed differences.

### Results

The figures below are from `bin/antler size` on 2026-12-25, on the characterisation of `make characterise` and the three committed files above, and are the sizes committed in `design/bandgap.sizes.tcl`. `build/report/sizing.md` holds the full tables, with the fits of every corner. The size step also runs `char/core_ideal.sp` on the solved sizes at every corner in both models, with the body coefficient added under each segment in model 1, and fails when the equations or ngspice give over 40 ppm/C.

| Quantity | Value |
|---|---|
| res_xhigh_po width | 2.85 um |
| R1 | 2 segments of 14.95 um, 21,490 ohm at tt and 27 C |
| R2a and R2b, each | 18 segments of 14.95 um and one of 12.75 um, 202,548 ohm |
| R2/R1 target and drawn | 9.4252 and 9.4253 |
| branch current at tt and 27 C | 2.535 uA |
| both branches at ff_hot, the larger model | 9.992 uA |
| resistor share of vref sigma | 3.041 mV (1.41 um gives 6.216 mV) |
| gain from offset to vref | 11.449 |
| input pair unit width | 33.00 um |

| Corner | vref at 27 C, model 0 (V) | box TC, model 0 (ppm/C) | box TC, model 1 (ppm/C) | ngspice, model 0 (ppm/C) | ngspice, model 1 (ppm/C) |
|---|---|---|---|---|---|
| tt | 1.2174 | 37.06 | 33.81 | 37.08 | 33.74 |
| ss_cold, ss_hot | 1.2180 | 38.87 | 35.18 | 38.85 | 35.09 |
| ff_cold, ff_hot | 1.2169 | 34.91 | 33.00 | 35.03 | 32.91 |
| sf | 1.2151 | 35.57 | 36.10 | 35.62 | 36.04 |
| fs | 1.2183 | 38.06 | 32.44 | 37.79 | 32.65 |

The equations' columns take in the wiring and the offset table. The ngspice columns are the core with an ideal amplifier and no wiring, so the two are not the same circuit, and they differ by up to 0.27 ppm/C, at fs in model 0. Neither column holds the block's differences. The worst box TC is 38.87 ppm/C in the equations and 38.85 ppm/C in ngspice, both at ss_cold in model 0. With the differences added, the worst corners are ss in model 0 and sf in model 1, and the ratio sits where the two meet. The extracted block gives 38.14 ppm/C at both, as `doc/bandgap.md` shows. The ratio of least box TC at tt alone is 9.6237 in model 0 and 9.2011 in model 1, and the chosen ratio lies between them, as the plan expects.

Before the sizing took in the block, the ratio was 9.4362, drawn as 9.4363 with a trim segment of 13.08 um. The block's differences, 0.73 to 0.94 ppm/C under the equations in model 0 and up to 2.27 ppm/C over them in model 1, moved it to 9.4253 and the trim segment to 12.75 um (review row C19). The first sizing, before the repair of review row RV5, put the ratio at 9.4310 with a trim segment of 12.89 um and R1's segments at 14.96 um.
