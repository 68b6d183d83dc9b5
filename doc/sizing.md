# Characterisation and sizing

`antler` sizes the bandgap core from the kit's devices as ngspice 45 evaluates them. It measures the PNP and res_xhigh_po at the seven locked corners, fits each, and solves the core's resistors from the bandgap equations with the fits. The sizes go to `build/design/bandgap.sizes.tcl`, and the committed copy `design/bandgap.sizes.tcl` is the one that later steps read. signoff's `[[rebuilt]]` entry holds the two equal.

| Command | Reads | Writes |
|---|---|---|
| `make characterise` | `char/pnp.sp`, `char/res.sp`, `design/bandgap.tcl`, the corners of `signoff/bandgap.limits.toml`, the kit | `build/char/CORNER/pnp.tcl`, `build/char/CORNER/res.tcl` |
| `make size` | `design/bandgap.tcl`, `build/char/` | `build/design/bandgap.sizes.tcl`, `build/report/sizing.md` |
| `make predictions` | `design/bandgap.sizes.tcl`, `build/char/`, `char/core_ideal.sp`, `char/core_mismatch.sp` | `build/report/predictions.md` |

`make` runs the first two. `make characterise` runs one corner a job with as many jobs as cores, and took 3.3 s on two cores of this machine with a fresh `build/`. `make size` took 23 s in the same run, with 14 ngspice runs of the core among it. Every deck runs through the one ngspice runner, in its own folder under `build/run/`, with one thread and seed 1.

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
2. The ratio. The target R2/R1, at tt and 27 C, is the one whose worst box TC over the seven corners and both models is least. A scan from 6 to 14 and a golden-section search find it.
3. R2. Each R2 has whole segments of R1's length and at most one trim segment of another length, at least 2 um, so that the drawn ratio with all heads, taken in the core at tt and 27 C with every foot at its own voltage, lies within 0.1% of the target. Steps 2 and 3 repeat until the segments stand still, since a trim segment changes the temperature shape of R2.
4. The width. Steps 1 to 3 run at each width from the narrowest. The first width whose resistor share of the vref sigma is within 3.4 mV is taken.

The resistor share comes from the card's mismatch, 0.0464 / sqrt(w l) for a segment's body and 0.063 / sqrt(w) for its heads, and from the sensitivity of vref to each of R2a, R2b and R1, found by solving the core at ±0.1%.

### Results

The figures below are from `make size` on the characterisation of `make characterise`, as committed in `design/bandgap.sizes.tcl`, in `.ci/run` on a clean clone on 2026-12-25. `build/report/sizing.md` holds the full tables, with the fits of every corner. The size step also runs `char/core_ideal.sp` on the solved sizes at every corner in both models, with the body coefficient added under each segment in model 1, and fails when the equations or ngspice give over 40 ppm/C.

| Quantity | Value |
|---|---|
| res_xhigh_po width | 2.85 um |
| R1 | 2 segments of 14.95 um, 21,490 ohm at tt and 27 C |
| R2a and R2b, each | 18 segments of 14.95 um and one of 13.08 um, 202,784 ohm |
| R2/R1 target and drawn | 9.4362 and 9.4363 |
| branch current at tt and 27 C | 2.535 uA |
| both branches at ff_hot, model 1 | 9.992 uA |
| resistor share of vref sigma | 3.04 mV (1.41 um gives 6.22 mV) |
| gain from offset to vref | 11.460 |

| Corner | vref at 27 C, model 0 (V) | box TC, model 0 (ppm/C) | box TC, model 1 (ppm/C) | ngspice, model 0 (ppm/C) | ngspice, model 1 (ppm/C) |
|---|---|---|---|---|---|
| tt | 1.2179 | 35.84 | 35.33 | 35.89 | 35.37 |
| ss_cold, ss_hot | 1.2185 | 37.60 | 36.75 | 37.62 | 36.72 |
| ff_cold, ff_hot | 1.2174 | 33.82 | 34.39 | 33.85 | 34.55 |
| sf | 1.2156 | 34.38 | 37.63 | 34.44 | 37.68 |
| fs | 1.2188 | 36.52 | 34.24 | 36.56 | 34.29 |

The worst box TC is 37.63 ppm/C in the equations and 37.68 ppm/C in ngspice, both at sf with the body coefficient. ss in model 0 follows at 37.62 ppm/C in ngspice, so the ratio sits where the two worst corners meet. The ratio meets 40 ppm/C in both models at every corner with an ideal amplifier. The ratio of least box TC at tt alone is 9.6235 in model 0 and 9.2020 in model 1, and the chosen ratio lies between them, as the plan expects.

The earlier equations put the ratio at 9.4310, with 37.53 ppm/C at sf as their worst, where ngspice gave 38.40 ppm/C at ss. The re-solved ratio of 9.4362 moves the trim segment from 12.89 to 13.08 um. R1's segments went from 14.96 to 14.95 um, since model 1 now leaves the length offset out of the body and so carries a little more current at ff_hot.
