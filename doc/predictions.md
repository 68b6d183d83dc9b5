# Predictions against the card and ngspice

Every figure that the sizing reports and that signoff does not simulate is compared at one point with a hand calculation from the model card or with a second simulation. `make predictions` runs the comparisons on the committed sizes and the characterisation in `build/char/`, writes the table to `build/report/predictions.md`, and fails when any difference is over its limit. `make test` runs it.

The figures below are from `make predictions` with ngspice 45 on the sizes committed in `design/bandgap.sizes.tcl`. The value is the characterisation's fit or the ngspice run, and the reference is the hand calculation or the tool's prediction.

## Hand calculations from the card

| Check | Value | Reference | Difference | Limit |
|---|---|---|---|---|
| sheet s of width 2.85 um, tt, 27 C | 715.508 ohm/um | 715.493 ohm/um | +0.002% | 0.5% |
| heads h of width 2.85 um, tt, 27 C | 46.938 ohm | 47.095 ohm | -0.33% | 1% |
| ΔVEB at tt, 27 C and 2.5 uA, against (kT/q) ln 8 | 54.466 mV | 53.785 mV | +1.27% | 3% |
| XTI of one unit at tt | 5.610 | 5.0 | +12.2% | 15% |
| XTI of eight units at tt | 5.648 | 5.0 | +13.0% | 15% |

The hand sheet is rsheet / (w - 0.056 um) times the card's substrate factor at the sweep's bottom node. The hand heads are 2 · 188.2 / (w - 0.056 + 1.41) ohm with the head coefficients at 27 C, less the sheet times the card's length offset of 0.0592 um. The 0.33% left on the heads is the bending of R(l) that the substrate factor gives, since the bottom node of a longer resistor sits lower.

The fitted XTI is that of VEB against emitter current, which is what the core forces, and the card adds temperature coefficients of the emission coefficient (tnf1, tnf2) and of the current gain (xtb) to its xti of 5.0. The hand value is the card's xti alone, so the limit is set to catch a factor of 2 or a sign, not the 12% between them.

## The core with an ideal amplifier

`char/core_ideal.sp` is the core with the kit's PNPs, the sized res_xhigh_po segments typed out one by one, and an amplifier that is a behavioural source, a testbench element only. It sweeps -40 to 125 C in 5 C steps, and at 27 C it sets an amplifier offset of +1 mV and -1 mV. The tool's curves are those of model 0, the kit as ngspice evaluates it, since the kit's resistors in ngspice carry no body coefficient.

| Corner | vref, largest difference | box TC, ngspice | box TC, predicted | difference | branch current, largest difference |
|---|---|---|---|---|---|
| tt | -0.030% | 36.64 ppm/C | 35.77 ppm/C | 0.87 ppm/C | -0.047% |
| ss_cold | -0.029% | 38.40 ppm/C | 37.50 ppm/C | 0.90 ppm/C | -0.045% |
| ff_hot | -0.028% | 34.61 ppm/C | 33.93 ppm/C | 0.67 ppm/C | -0.046% |
| sf | -0.029% | 35.19 ppm/C | 34.38 ppm/C | 0.81 ppm/C | -0.046% |
| fs | -0.030% | 37.34 ppm/C | 36.42 ppm/C | 0.92 ppm/C | -0.047% |

The aims are vref within 0.3% and box TC within 2 ppm/C, and all are met. ngspice gives 0.7 to 0.9 ppm/C more than the prediction at every corner, with a branch current about 0.05% lower. One difference that the equations leave out is that the resistors in the core sit at other voltages to the substrate than in the characterisation. No run here has measured its share.

| Offset gain at tt and 27 C | Value |
|---|---|
| ngspice, from the ±1 mV runs | 11.490 |
| the equations solved at ±1 mV | 11.497 |
| the linearised gain (1 + R2/R1 + VT/ΔVEB) (1 + VT/(I R2)) | 11.455 |
| the plan's form 1 + R2/R1 + (R2/R1) VT/(I R2) | 10.906 |

The plan's form is 5.1% under ngspice (review row C2). The tool's gain is the linearised one.

## Resistor mismatch

`char/core_mismatch.sp` holds 40 copies of the core at the kit's tt_mm section, in one operating point at 27 C. Every resistor segment draws its own mismatch. The PNPs have mult = 1e8, which in the kit's subcircuit only scales the PNP's mismatch, so that the run measures the resistors alone.

| Figure | Value |
|---|---|
| vref sigma over the 40 copies | 2.692 mV |
| the tool's resistor share | 3.043 mV |
| difference, limit 40% | -11.5% |

A sigma from 40 samples has a relative standard error of about 11%, so the limit is set to catch a factor of 2 and not the sampling spread.

## The drawn resistor array

`make ratio` runs `benches/res_ratio.sp` through the project's ngspice runner on the extracted `res_array`, with wire resistance, at tt and 27 C. It holds vref, va, vb and ve2 at the levels that the equations give for the core at that point, reads the three resistances from the source currents, and compares them with the sizing's predictions, heads included. The table goes to `build/report/ratio_res_array.md`, and the step fails on any difference over its limit or on a missing figure. The figures below are from `make ratio` in `.ci/run` on a clean clone on 2026-12-25.

| Check | Value | Reference | Difference | Limit |
|---|---|---|---|---|
| R2a against the sizing | 203,044 ohm | 202,787 ohm | +0.127% | 1% |
| R2b against the sizing | 203,065 ohm | 202,787 ohm | +0.137% | 1% |
| R1 against the sizing | 21,532.9 ohm | 21,501.9 ohm | +0.144% | 1% |
| R2a / R1 against the target ratio | 9.42946 | 9.4310 | -0.016% | 0.1% |
| R2b / R1 against the target ratio | 9.43047 | 9.4310 | -0.006% | 0.1% |
| one segment of R1 against the card | 10,766.4 ohm | 10,750.9 ohm | +0.145% | 1% |

The bias is vref 1.2176 V, va and vb 0.7039 V and ve2 0.6495 V. The hand value of a segment is s l + h from the card's sheet and head equations at 14.96 um, with s and h as in the first table, and the measured one is half of R1. The resistances sit about 0.13% above the prediction, which is the wiring, contacts and vias that the extraction adds, about 15 ohm for each segment. An earlier extraction of the cell without wire resistance, made with `signoff extract` before `parasitics = "rc"` was set, gave R1 within 0.009% of its prediction in the same bench.

A copy of the committed netlist with R2a's trim segment 0.3 um short, `tests/cases/res_array_short_trim.spice`, fails the R2a ratio at -0.120% and passes the other five checks, in `tests/cli.test`.
