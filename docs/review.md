# Review table

This table follows the findings of the design review of the architecture, DR1 to DR15, and the cases of the second review of the plan. Each row names the test or run that covers the finding, or the stage and pending row that will, and its state. A finding stays open until the named test or run exists and passes.

## Design review

| ID | Finding | Covered by | State |
|---|---|---|---|
| DR1 | The swapped-inputs fault could not fail the start-up row | The startup bench, with its target from an operating point solved with a nodeset near 1.2 V, and the swapped_inputs fault (stages 6 and 7) | open, pending rows `bandgap:spec:startup*` and `antler:fault-swapped-inputs` |
| DR2 | Two segments of R2 are too small a skew | The ratio_skew fault, each R2 shorter by at least 5% (stage 7) | open, pending row `antler:fault-ratio-skew` |
| DR3 | The tc figure was a fraction per degree | The box TC in the sizing code (stage 2) and the tc bench printing ppm/C (stage 5) | open, pending rows `antler:equations` and `bandgap:spec:tc*` |
| DR4 | The size and netlist steps overwrote their committed copies | `cells/pnp_array.tcl` writes `build/cells/pnp_array.spice`, and the `[[rebuilt]]` entry of `signoff/bandgap.toml` holds the committed `cells/pnp_array.spice` equal to it in every `signoff run`. The sizes follow the same rule in stage 2 | met for the PNP array netlist, open for the sizes under `antler:equations` |
| DR5 | The compare step had no schematic figures and no branch current | The compare step's own schematic runs with 0 V sources in the branches (stage 7) | open, pending row `antler:predictions` |
| DR6 | A met row could come back to the pending list | `signoff lock` in every `signoff run` keeps `signoff/pending` a narrowing of the locked list. Rows met on main are named in the closing note of the issue that meets them, for removal from the locked list | in place |
| DR7 | A pfet_01v8 pass device needs a gate below the amplifier's output floor | The pfet_01v8_lvt pass device and the amplifier bench's output range at ss_cold and ss_hot (stage 4) | open, pending row `antler:error-amplifier` |
| DR8 | vdd_f was not 1.52 V at every corner, and the mirror tree lowered it | Rf sized for 0.1 V at 125 C with every load (stage 5), and only the tree's first copy on vdd_f (stage 9) | open, pending rows `antler:supply-filter` and `antler:mirror-tree` |
| DR9 | Two stages were far over three hours | The plan's eleven stages, of which this is stage 1 | in the plan |
| DR10 | The resistor width was not set by the sigma budget | The width solved from the resistor share of the vref sigma budget (stage 2) | open, pending row `antler:equations` |
| DR11 | The gain from amplifier offset to vref is about 12, not R2/R1 | The offset gain function of the sizing (stage 2), used for the input pair (stage 4) | open, pending rows `antler:equations` and `antler:offset-budget` |
| DR12 | The box-TC budget lines did not match the kit | The ratio solved within 0.2% of its target with the fitted curvature (stage 2) | open, pending row `antler:equations` |
| DR13 | ngspice 45 drops the res_xhigh_po body temperature coefficient | The resistor characterisation and its hand check as ngspice evaluates the kit (stage 2), and second review case 1 below | open, pending rows `antler:resistor-sweeps` and `antler:equations` |
| DR14 | The PNP's saturation current follows the resistor corner | The PNP characterised at the seven locked corners with their res and cap settings (stage 2) | open, pending row `antler:pnp-sweeps` |
| DR15 | The supply budget was set at tt | The branch current solved from the supply budget at ff_hot (stage 2) and the supply bench at every corner (stage 6) | open, pending rows `antler:equations` and `bandgap:spec:supply_current*` |

## Second review

These cases were found by reading the plan. Each was checked with the shortest run that shows it, where a run serves.

| Case | Finding | Check | Rule | State |
|---|---|---|---|---|
| 1 | The resistor body coefficient tilts vref through the branch current ΔVEB / R1, although the ratio cancels it | `make body-tc` runs `char/body_tc.sp` at tt. It holds the core with an ideal amplifier, the kit's PNPs and plain resistors of R1 = 21.8 kohm, without and with the model card's body coefficient at tt (tc1 = -2470 ppm/K, tc2 = 2.7 ppm/K²) | The sizing applies the card's body coefficient, and the ratio keeps box TC under 40 ppm/C both with it and as ngspice evaluates the kit. A project tc run with the coefficient stands beside signoff's tc row, which cannot see it | holds, and is worse than the case says. Not built yet, pending row `antler:equations` |
| 2 | The adjustable buffer cannot reach 0.8 V as planned | None run. A non-inverting stage fed by vref has a gain of at least 1, and a tap below the feedback point is outside the loop | The buffer takes a fixed division of vref at or below 0.8 V into a second non-inverting stage whose feedback tap the code selects | holds by reasoning. Not built yet, pending row `antler:buffer` |
| 3 | No bench checks that the bias outputs deliver 2.5 uA | None run. A common mirror-ratio error lowers idd or flows from the 0.9 V source, and cancels in the spread | The supply bench reads all eight output currents and prints a failing idd_ua unless each flows the right way within a stated tolerance of 2.5 uA | holds by reasoning. Not built yet, pending row `antler:mirror-tree` |

The run of case 1 gave the figures below. The VEB1 shift is the change that the coefficient makes at each end of the range, with VEB1 taken relative to its value at 25 C, the card's tnom.

| R2 / R1 | Box TC without the coefficient | Box TC with it |
|---|---|---|
| 9.632, the least box TC without it | 18.4 ppm/C | 63.5 ppm/C |
| 9.445, where the larger of the two is least | 35.9 ppm/C | 35.8 ppm/C |

At R2 / R1 = 9.632 the coefficient moves VEB1 by -3.23 mV at -40 C and by +8.76 mV at 125 C. The case estimated -1.9 mV and +5.4 mV with -1500 ppm/K. A hand calculation, VT times the logarithm of the change in branch current that the card's coefficient makes, gives -3.19 mV and +8.53 mV. A ratio near 9.445 meets 40 ppm/C both ways with about 4 ppm/C to spare at tt, which is less than the 10 ppm/C that the budget gives to the corner spread, the ratio quantisation and the amplifier's drift. Stage 2 has to find the margin, for example in the curvature, before the ratio is fixed.
