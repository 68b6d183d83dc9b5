# Error amplifier

The error amplifier `error_amp` holds the two resistor feet of the bandgap core, va and vb, at one voltage by driving the gate of the pfet_01v8_lvt pass device that sources vref. It senses va and vb directly (RV6), runs from vdd_f, and takes its tail current from a copy of the pass current that the core feeds into its bias input.

## Ports

| Port | Direction | Connects to |
|---|---|---|
| vdd | supply | vdd_f |
| vss | ground | vss |
| inp | input | vb, non-inverting |
| inn | input | va, inverting |
| out | output | the pass gate, rising to turn the pass device off |
| bias | current input | the drain of the core's copy of the pass current, which it sinks |

## Design

The amplifier is a single telescopic stage. A low-density nfet_01v8_lvt pair takes va and vb down to about 0.50 V (ss, 125 C), and its tail keeps about 0.16 V there. NMOS cascodes hold the pair's drains, and a pfet_01v8_lvt load mirror with low-voltage PMOS cascodes gives the output. The cascodes on both sides hold the two load devices and the two pair devices at equal drain voltages whatever the pass gate needs, so the systematic offset does not follow the pass device's gate voltage over corners and temperature.

The bias input is the top of a stack of two diode-connected nfets. The lower diode sets the tail, three units of its own size. The upper diode lifts the stack to the NMOS cascodes' gate. A sink of half a unit feeds a diode-connected pfet whose gate biases the PMOS cascodes.

Every device is drawn as whole units of one size. The pair's unit width is solved by `antler size` from the offset budget below and written to `design/bandgap.sizes.tcl`. The other sizes are set in `design/error_amp.tcl`.

| Device | Type | Units | W (um) | L (um) | Drain, gate, source |
|---|---|---|---|---|---|
| bias_top | nfet_01v8_lvt | 1 | 16 | 2 | bias, bias, cb |
| bias | nfet_01v8_lvt | 1 | 8 | 8 | cb, cb, vss |
| tail | nfet_01v8_lvt | 3 | 8 | 8 | tail, cb, vss |
| sink | nfet_01v8_lvt | 1 | 4 | 8 | cp, cb, vss |
| cascode_bias | pfet_01v8_lvt | 1 | 2 | 16 | cp, cp, vdd |
| pair_p | nfet_01v8_lvt | 2 | 33 | 8 | d1, inp, tail |
| pair_n | nfet_01v8_lvt | 2 | 33 | 8 | d2, inn, tail |
| cascode_p, cascode_n | nfet_01v8_lvt | 1 each | 10 | 1 | x1 and out, bias, d1 and d2 |
| load_cascode_p, load_cascode_n | pfet_01v8_lvt | 1 each | 10 | 1 | x1 and out, cp, n5 and n6 |
| load_p | pfet_01v8_lvt | 2 | 7.2 | 16 | n5, x1, vdd |
| load_n | pfet_01v8_lvt | 2 | 7.2 | 16 | n6, x1, vdd |

Four dummies of the pair's unit and two of the load's stand in the layout and the netlist. `doc/layout.md` describes the layout.

The core feeds the bias input with one unit of a pass device of eight, each pfet_01v8_lvt of 2 by 4 um, so the bias current is a quarter of one branch current. At tt and 27 C the bias takes 0.63 uA, the tail 1.90 uA, and each side of the pair 0.95 uA.

### Compensation

The dominant pole is at the pass gate. A Miller capacitor from the pass gate to vref, a cap_mim_m3_1 of 35.3 by 35.3 um (2.51 pF), in series with a res_xhigh_po of 0.69 by 28 um (88.3 kohm), sets it. The resistor puts the capacitor's zero at about 720 kHz, above the loop's unity-gain frequency at every corner. The capacitor and resistor belong to the core and are drawn with it in stage 5. The bench holds them as kit devices.

The load mirror's pole limits the gain margin. The load is large for its offset, and its gate capacitance puts the mirror pole near 500 kHz. The capacitor is therefore chosen between two limits. A smaller one raises the gain at 1 kHz at ss_cold, where the currents are lowest, and a larger one raises the gain margin at ff_hot, where they are highest. In runs of the bench's ac step on the extracted amplifier, made while the capacitor was chosen, a side of 34 um gave a gain margin of 9.84 dB at ff_hot and 36 um a gain of 44.98 dB at 1 kHz at ss_cold, so the window runs from about 34.6 to 36.0 um.

### Offset budget

The amplifier's offset reaches vref through the gain from offset to vref of the sizing, 11.46. The amplifier's share of the vref sigma budget is 6 mV, which is 0.524 mV at its input. The plan gave it 5 mV, but the load mirror referred to the input takes most of that at any load small enough for the loop's gain margin, so the share was raised. The budget's total stays well under the 10 mV of the vref_sigma row.

The pair is solved for 85% of the share, since the 40-sample Monte Carlo that checks it has a standard error of about 11%. The figures below are from `make size` in `.ci/run` on a clean clone on 2026-12-25, as `build/report/sizing.md` prints them.

| Share | vref sigma (mV) |
|---|---|
| resistor ratio | 3.044 |
| PNP, allocation | 0.600 |
| amplifier input pair | 3.900 |
| amplifier load referred to the input | 3.275 |
| mirror and pass device, allocation | 1.000 |
| all, root sum of squares | 6.047 |

The pair's unit width comes out at 33.0 um. At the input the pair gives 0.340 mV and the load 0.286 mV, 0.444 mV together, where the pair's gm/ID is 24.2 and the load's 8.5.

## Bench

`make amp` runs the project's own bench on the extracted amplifier, the extracted resistor and PNP arrays, the kit's pass and copy units, the compensation and 1 pF on vref. This is the core without its start-up circuit and supply filter. Each run is a Make target of its own, and `antler amp` judges them all into `build/report/error_amp.md`. `make test` runs it and fails when any figure fails.

vdd_f is each corner's vdd less 0.1 V, the supply filter's largest drop. The bench runs at tt and the four extreme corners, each at its own temperature.

- The operating point gives vref, the input offset vb - va, both branch currents, the amplifier's supply and bias currents, and vds - vdsat of every device. The margin is taken with the absolute vds, since a finger drawn with drain and source the other way round reports a negative one. Dummies are left out.
- The loop gain is broken at the amplifier output by double injection (Middlebrook), which keeps every load in place. It gives the DC loop gain, the unity-gain frequency, the phase margin and the gain margin.
- The amplifier's own gain is found with its bias current held by a 1 GH inductor in the bias feed. One AC source at each input in turn gives two runs, from which the differential gain is split from the common-mode gain at every frequency.
- A temperature sweep from -40 to 125 C in 5 C steps at tt, ss and ff, with the passives and supply of ss_cold and ff_cold, gives the systematic offset over temperature.
- Forty runs of the core at tt with the kit's tt_mm section, each with its own fixed seed from 1 to 40, give the input offset sigma.

Because the amplifier's tail is a copy of the core current, the core has more than one operating point. Every operating point, sweep point and sample is held to the working point. vref must lie within 1.0 to 1.4 V, the branch currents within 5% of each other, the input offset within 5 mV, and each sweep point within 1% of its neighbour, or the bench fails.

The loop gain at tt is checked against the amplifier's DC gain times the pass stage's small-signal gain, which the tool works out from the operating point. That gain is gm_pass times the vref node's resistance, (R2 + re) in parallel with (R2 + R1 + re), times the feedback factor d(vb - va)/dvref, with re = kT/qI. R1 and R2 come from the sizes, and gm_pass from the operating point.

## Results

The tables below are from `make amp` in `.ci/run` on a clean clone on 2026-12-25, on the extracted netlists of that build.

| Figure | Worst at | Value | Limit |
|---|---|---|---|
| open-loop DC gain | ff_hot | 61.20 dB | at least 60 dB |
| gain at 1 kHz | ss_cold | 45.31 dB | at least 45 dB |
| loop phase margin | ff_hot | 70.3 degrees | at least 60 degrees |
| loop gain margin | ff_hot | 10.30 dB | at least 10 dB |
| systematic offset drift, -40 to 125 C | ss | 4.1 uV | at most 35 uV |
| input offset sigma, 40 samples | tt | 445.3 uV | at most 523.6 uV |
| amplifier supply and bias current | ff_hot | 4.42 uA | at most 8 uA |
| least saturation margin, vds - vdsat | ss_hot, a tail finger | 0.041 V | at least 0 V |
| loop gain against the hand product | tt | 0.34 dB apart | at most 2 dB |
| points off the working point | every run | 0 | none |

| Corner | vref (V) | input offset (uV) | pass gate (V) | DC gain (dB) | 1 kHz gain (dB) | loop gain (dB) | unity (kHz) | phase margin (degrees) | gain margin (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2180 | 1.3 | 1.019 | 72.9 | 48.6 | 64.1 | 101.6 | 75.9 | 11.1 |
| ss_cold | 1.2174 | 2.3 | 0.704 | 70.5 | 45.3 | 62.1 | 71.9 | 80.9 | 12.5 |
| ss_hot | 1.2112 | -1.7 | 0.872 | 72.2 | 48.9 | 61.1 | 81.5 | 76.9 | 10.9 |
| ff_cold | 1.2159 | 3.4 | 1.193 | 71.9 | 50.5 | 62.4 | 117.0 | 72.4 | 10.8 |
| ff_hot | 1.2108 | 1.2 | 1.342 | 61.2 | 51.3 | 51.9 | 138.2 | 70.3 | 10.3 |

The Monte Carlo's 445 uV agrees with the budget's 444 uV. The hand product at tt is 64.48 dB against 64.14 dB by double injection. The gain at 1 kHz and the gain margin pass by about 0.3 dB each.

## Extraction

The amplifier is extracted with its capacitance only. Its rc extraction is a mesh of 2,867 resistors up to 26 Gohm. On it every operating point of the bench needed gmin stepping, and the ss sweep fell back to ngspice's transient operating point. At ff_hot the two extractions gave input offsets 1.1 uV apart and gain margins 0.001 dB apart, since the amplifier's wiring carries only microamps. The runner fails any run whose operating point needs the transient fallback, because at reltol 1e-7 such a run reported 202 uV of offset on the rc extraction where a converged run gives 11 uV.
