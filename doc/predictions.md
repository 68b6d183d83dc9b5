# Predictions against the card and ngspice

Every figure that the sizing reports and that signoff does not simulate is compared at one point with a hand calculation from the model card or with a second simulation. `make predictions` runs the comparisons on the committed sizes and the characterisation in `build/char/`, writes the table to `build/report/predictions.md`, and fails when any difference is over its limit. `make test` runs it.

The figures are from `make predictions` and `make ratio` with ngspice 45 in `.ci/run` on a clean clone of main on 2026-12-25, on the sizes committed now, R2/R1 = 9.4253 with a trim segment of 12.75 um, and the last section from `make block` on the same sizes. The value is the characterisation's fit or the ngspice run, and the reference is the hand calculation or the tool's prediction.

## Hand calculations from the card

| Check | Value | Reference | Difference | Limit |
|---|---|---|---|---|
| sheet s of width 2.85 um, tt, 27 C | 715.479 ohm/um | 715.479 ohm/um | -0.000% | 0.5% |
| heads h of width 2.85 um, tt, 27 C | 47.096 ohm | 47.096 ohm | +0.001% | 1% |
| body change k per volt of the foot, width 2.85 um, tt, 27 C | -5.296e-4 /V | -5.312e-4 /V | +0.30% | 10% |
| ΔVEB at tt, 27 C and 2.5 uA, against (kT/q) ln 8 | 54.467 mV | 53.785 mV | +1.27% | 3% |
| XTI of one unit at tt | 4.986 | 5.0 | -0.27% | 15% |
| XTI of eight units at tt | 5.055 | 5.0 | +1.10% | 15% |
| A_VT of nfet_01v8 pairs at tt against sqrt(2) sw_mm_vth0 | 4.986 mV um | 4.746 mV um | +5.07% | 15% |
| A_VT of nfet_01v8_lvt pairs at tt against sqrt(2) sw_mm_vth0 | 7.762 mV um | 7.716 mV um | +0.60% | 15% |
| A_VT of pfet_01v8_lvt pairs at tt against sqrt(2) sw_mm_vth0 | 14.582 mV um | 15.401 mV um | -5.32% | 15% |

The hand sheet is rsheet / (w - 0.056 um) times the card's substrate factor with the foot at 0.9 V. The hand heads are 2 · 188.2 / (w - 0.056 + 1.41) ohm with the head coefficients at 27 C, less the sheet times the card's length offset of 0.0592 um. The hand k is the slope of the card's substrate factor at 0.9 V over its value there. The deck holds every foot at the same level, so R(l) is a straight line and the heads agree to 0.001%.

The fitted XTI is that of VEB against emitter current, which is what the core forces. The card adds temperature coefficients of the emission coefficient (tnf1, tnf2) and of the current gain (xtb) to its xti of 5.0, and the fit's K2 and K3 terms take up most of their curvature, so the fitted XTI lies near the card's. The limit is set to catch a factor of 2 or a sign.

The A_VT rows are from `bin/antler predictions` on the characterisation of `taskset -c 0,1 make -j2 characterise` with a fresh `build/char/`, on 2026-12-25, a run in which the other rows of this table gave the figures above. The value is the Pelgrom fit of `doc/sizing.md` over 200 pairs at each of three sizes. The reference is sqrt(2) times the card's sw_mm_vth0 of the device, read from the kit's `models_global.spice` at run time, since the card divides one device's draw by sqrt(l w mult) with l and w in um and a pair's difference carries sqrt(2) of it. Each of the three sigmas carries about 5% of sampling error, and the card scales nfet_01v8's draw by 1.10 at the smallest size, which puts its fit 5% above. The limit of 15% catches a factor of sqrt(2), the difference between the pair and the single-device convention.

## The core with an ideal amplifier

`char/core_ideal.sp` is the core with the kit's PNPs, the sized res_xhigh_po segments typed out one by one, and an amplifier that is a behavioural source, a testbench element only. It sweeps -40 to 125 C in 5 C steps, and at 27 C it sets an amplifier offset of +1 mV and -1 mV. It runs at every locked corner in both resistor models. In model 1 each segment's foot carries a b source that adds the voltage of the card's body coefficient across that segment's body, the card's rsheet (l - 0.0592 um) / (w - 0.056 um) times its substrate factor at that foot, since ngspice 45 drops the coefficient on the kit's own body. ss_cold and ss_hot, and ff_cold and ff_hot, share their sweeps, since the corner's own temperature and supply do not enter a temperature sweep of the ideal core.

| Corner | Model | box TC, ngspice (ppm/C) | box TC, equations (ppm/C) | difference (ppm/C) | vref, largest difference | branch current, largest difference |
|---|---|---|---|---|---|---|
| tt | 0 | 37.08 | 37.04 | 0.04 | -0.012% | -0.032% |
| tt | 1 | 33.74 | 33.69 | 0.04 | -0.012% | -0.033% |
| ss_cold, ss_hot | 0 | 38.85 | 38.83 | 0.02 | -0.012% | -0.031% |
| ss_cold, ss_hot | 1 | 35.09 | 35.12 | -0.03 | -0.012% | -0.032% |
| ff_cold, ff_hot | 0 | 35.03 | 35.00 | 0.04 | -0.012% | -0.032% |
| ff_cold, ff_hot | 1 | 32.91 | 32.75 | 0.16 | -0.012% | -0.034% |
| sf | 0 | 35.62 | 35.56 | 0.06 | -0.012% | -0.032% |
| sf | 1 | 36.04 | 36.00 | 0.05 | -0.012% | -0.034% |
| fs | 0 | 37.79 | 37.75 | 0.04 | -0.012% | -0.031% |
| fs | 1 | 32.65 | 32.61 | 0.04 | -0.012% | -0.033% |

The limits are 0.3 ppm/C of box TC (review row RV5), 0.3% of vref and 1% of branch current, and all are met. The model 1 runs of `make predictions` on the earlier sizes, R2/R1 = 9.4311, made while this deck was written, gave 34.33, 35.68, 33.50, 36.63 and 33.24 ppm/C at tt, ss, ff, sf and fs, the figures of the review's second simulation to within 0.01 ppm/C. A first form of the deck that put one b source at the top of each resistor gave 0.4 to 0.5 ppm/C less on those sizes. It differed from the card in two ways, with no substrate factor on the added part and with the whole change above the top segment, and no run here split the two.

| Offset gain at tt and 27 C | Value |
|---|---|
| ngspice, from the ±1 mV runs | 11.485 |
| the equations solved at ±1 mV | 11.486 |
| the linearised gain (1 + R2/R1 + VT/ΔVEB) (1 + VT/(I R2)) | 11.449 |

The tool's gain is the linearised one, 0.3% under ngspice. The plan's form 1 + R2/R1 + (R2/R1) VT/(I R2) is about 5% under (review row C2).

## Resistor mismatch

`char/core_mismatch.sp` holds 40 copies of the core at the kit's tt_mm section, in one operating point at 27 C. Every resistor segment draws its own mismatch. The PNPs have mult = 1e8, which in the kit's subcircuit only scales the PNP's mismatch, so that the run measures the resistors alone.

| Figure | Value |
|---|---|
| vref sigma over the 40 copies | 2.692 mV |
| the tool's resistor share | 3.041 mV |
| difference, limit 40% | -11.5% |

A sigma from 40 samples has a relative standard error of about 11%, so the limit is set to catch a factor of 2 and not the sampling spread.

## The drawn resistor array

`make ratio` runs `benches/res_ratio.sp` through the project's ngspice runner on the extracted `res_array`, with wire resistance, at tt and 27 C. It holds vref, va, vb and ve2 at the levels that the equations give for the core at that point, reads the three resistances from the source currents, and compares them with the sizing's predictions at those levels, heads included. The table goes to `build/report/ratio_res_array.md`, and the step fails on any difference over its limit or on a missing figure. The figures below are from `make ratio` in the same run.

| Check | Value | Reference | Difference | Limit |
|---|---|---|---|---|
| R2a against the sizing | 202,810 ohm | 202,548 ohm | +0.130% | 1% |
| R2b against the sizing | 202,832 ohm | 202,548 ohm | +0.140% | 1% |
| R1 against the sizing | 21,519.1 ohm | 21,489.7 ohm | +0.137% | 1% |
| R2a / R1 against the target ratio | 9.42467 | 9.4252 | -0.006% | 0.1% |
| R2b / R1 against the target ratio | 9.42567 | 9.4252 | +0.005% | 0.1% |
| one segment of R1 against the card | 10,759.5 ohm | 10,743.5 ohm | +0.149% | 1% |

The bias is vref 1.2173 V, va and vb 0.7040 V and ve2 0.6495 V. The hand value of a segment is s l + h from the card's sheet and head equations at 14.95 um, with s and h as in the first table, and the measured one is half of R1. The resistances sit about 0.14% above the prediction, which is the wiring, contacts and vias that the extraction adds, about 15 ohm for each segment. An earlier extraction of the cell without wire resistance, made with `signoff extract` before `parasitics = "rc"` was set, gave R1 within 0.009% of its prediction in the same bench.

A copy of the committed netlist with R2a's trim segment 0.3 um short, `tests/cases/res_array_short_trim.spice`, fails the R2a ratio and passes the other five checks, in `tests/cli.test`.

## The extracted block

`make block` runs the block bench on the extracted block at every corner, as `doc/bandgap.md` describes, and compares it with the tool's figures for the committed sizes. The tool takes in the committed wiring of the emitter paths, `design/bandgap.wiring.tcl`, and the amplifier's measured offset over temperature at each corner's process, `design/bandgap.offset.tcl`. It leaves out the block's own box TC differences, which are what this comparison measures. vref and the branch current are at the corner's own temperature, and the box TC is over -40 to 125 C in both resistor models. The tables go to `build/report/bandgap.md`, and the step fails on a difference over its limit that `signoff/pending` does not list as a miss. The figures below are from `bin/antler block` on the committed design on 2026-12-25.

| Corner | vref, tool (V) | vref, block (V) | box TC 0, tool (ppm/C) | box TC 0, block (ppm/C) | box TC 1, tool (ppm/C) | box TC 1, block (ppm/C) | branch current, tool (uA) | branch current, block (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2174 | 1.2179 | 37.06 | 36.26 | 33.81 | 35.81 | 2.535 | 2.533 |
| ss_cold | 1.2169 | 1.2172 | 38.87 | 38.14 | 35.18 | 36.92 | 1.711 | 1.711 |
| ss_hot | 1.2105 | 1.2109 | 38.87 | 38.14 | 35.18 | 36.92 | 2.936 | 2.935 |
| ff_cold | 1.2155 | 1.2159 | 34.91 | 33.97 | 33.00 | 35.27 | 2.313 | 2.311 |
| ff_hot | 1.2101 | 1.2107 | 34.91 | 33.97 | 33.00 | 35.27 | 3.974 | 3.972 |
| sf | 1.2151 | 1.2155 | 35.57 | 34.79 | 36.10 | 38.14 | 2.533 | 2.531 |
| fs | 1.2183 | 1.2188 | 38.06 | 37.23 | 32.44 | 33.79 | 2.535 | 2.534 |

| Check | Largest difference | Worst at | Limit | Result |
|---|---|---|---|---|
| vref, tool against block | 0.67 mV | ff_hot | 5 mV (`predict_block_vref`) | pass |
| box TC, model 0, tool against block | 0.94 ppm/C | ff_cold | 1.0 ppm/C (`predict_block_tc`) | pass |
| box TC, model 1, tool against block | 2.27 ppm/C | ff_cold | 1.0 ppm/C (`predict_block_tc`) | miss |
| branch current, tool against block | 0.07% | ff_cold | 3% (`predict_block_current_pct`) | pass |

The limits are those of `design/core.tcl`. vref and the branch current are met at every corner.

The tool misses the box TC in model 1. It reads the block low at every corner, by up to 2.27 ppm/C at ff_cold and ff_hot, where the limit is 1.0 ppm/C, and in model 0 it reads the block high by up to 0.94 ppm/C. The block's VEB1 shift from the body coefficient lies within 3.04% of VT ln of R1's change, the emitter paths are matched and taken in, and the cause is not known (review row C19). The row is listed as `miss:tc-body-prediction` in `signoff/pending`, so `make block` marks it as a miss, and fails it once it passes while still listed. The sizing takes the block's measured differences into the ratio, as `doc/sizing.md` describes, so the drawn ratio does not rest on the equations' model 1 figure alone. The vref sigma of the block is not yet compared with the tool's, and stands under `antler:predictions` in `signoff/pending`.
