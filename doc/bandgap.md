# Bandgap block

The cell `bandgap` is the bandgap reference core with its pass device, start-up circuit and supply filter. It holds the PNP array `pnp_array`, the resistor array `res_array` and the error amplifier `error_amp` as instances of their own cells, and draws the other devices itself. Its netlist `cells/bandgap.spice` is written by `cells/bandgap.tcl` from `design/bandgap.tcl`, which takes the block's devices from `design/core.tcl` and `design/error_amp.tcl`, and from the committed sizes in `design/bandgap.sizes.tcl`.

## Design

### Core

The core is a Kuijk cell. R2a runs from vref to va, where the emitter of Q1 (one PNP unit) sits, and R2b runs from vref to vb, from where R1 leads to ve2 and the emitters of Q2 (eight units in parallel). The amplifier senses vb at its non-inverting input and va at its inverting input and drives the pass gate g. It holds va and vb at one voltage, so both branches carry ΔVEB / R1 and

    vref = VEB1 + (R2 / R1) · ΔVEB

The resistors are res_xhigh_po segments 2.85 um wide. R1 is two segments of 14.95 um, and each R2 is 18 segments of 14.95 um and a trim segment of 12.75 um, which draws R2/R1 = 9.4253 with the heads included. `doc/sizing.md` describes how the sizes are solved.

The pass device sources vref from vdd_f and carries both branch currents. A copy of one pass unit, on the same gate and source, feeds the amplifier's bias input, so the amplifier's bias is an eighth of the pass current, a quarter of one branch. A Miller network from g to vref, a capacitor Cc in series with a resistor Rc, sets the loop's dominant pole at the pass gate. `doc/error_amp.md` gives the amplifier, its bias chain and the choice of Cc and Rc.

| Device | Model | Units | Size (um) | Between |
|---|---|---|---|---|
| pass | pfet_01v8_lvt | 8 | W 2, L 4 | vref and vdd_f, gate g |
| copy | pfet_01v8_lvt | 1 | W 2, L 4 | the amplifier's bias input and vdd_f, gate g |
| Cc | cap_mim_m3_1 | 1 | 35.3 by 35.3 | g and comp |
| Rc | res_xhigh_po_0p69 | 1 | L 28 | comp and vref |
| Rf | res_xhigh_po_2p85 | 2 in parallel | L 14.95 | vdd and vdd_f |
| Cf | cap_mim_m3_1 | 4 | 35.3 by 35.3 | vdd_f and vss |
| su_p | pfet_01v8_lvt | 1 | W 0.42, L 8 | su and vdd_f, gate vref |
| su_n | nfet_01v8 | 1 | W 0.42, L 12 | su and vss, gate vref |
| su_pull | nfet_01v8 | 1 | W 0.42, L 8 | g and vss, gate su |

Rf and Rc each stand in a row with a dummy segment at each end, tied to vss.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, feeds the block through Rf only |
| vss | ground | ground and substrate, the PNP collectors and every guard ring |
| vref | output | about 1.22 V, for a high-impedance load (1 pF in every bench) |

## Operating point

The table gives the working point at each locked corner, from `bin/antler block` run on 2026-12-25 on the extracted block, with each corner's supply and temperature from `signoff/bandgap.limits.toml`. The branch current is the mean of the two emitter currents, the supply current is all that vdd delivers, and the start-up current is what su_p draws from vdd_f once vref is up.

| Corner | vdd (V) | Temperature (C) | vref (V) | Branch (uA) | Supply (uA) | vdd_f drop (mV) | Start-up (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 27 | 1.2179 | 2.533 | 7.93 | 42.6 | 0.018 |
| ss_cold | 1.62 | -40 | 1.2172 | 1.711 | 5.32 | 32.9 | 0.000 |
| ss_hot | 1.62 | 125 | 1.2109 | 2.935 | 9.19 | 56.7 | 0.004 |
| ff_cold | 1.98 | -40 | 1.2159 | 2.311 | 7.32 | 33.5 | 0.098 |
| ff_hot | 1.98 | 125 | 1.2107 | 3.972 | 12.62 | 57.7 | 0.253 |
| sf | 1.80 | 27 | 1.2155 | 2.531 | 7.92 | 42.6 | 0.002 |
| fs | 1.80 | 27 | 1.2188 | 2.534 | 7.96 | 42.8 | 0.066 |

## Start-up

The cell has a stable state with no current, and because the amplifier's tail is a copy of the core current, the amplifier has one too. The start-up is an inverter on vref, su_p and su_n, driving su_pull, a long nfet from the pass gate to ground. While vref is low, su_p holds su high and su_pull pulls g down, which turns the pass device on and lifts vref, the core and the amplifier's bias together. Once vref is up, su_n holds su at ground and su_pull lets go before vref reaches its working point. su_p is an lvt device so that it still turns on at ss_cold, where vdd_f less the zero state's vref is under 0.9 V, and it is 8 um long so that the inverter draws little once vref is up. The largest start-up current is 0.253 uA at ff_hot, against 0.5 uA allowed (`core_startup_current_max`).

The block bench tests the start-up with the pass gate held. A behavioural conductance of 0.1 S from g to vdd_f keeps the pass device off while vdd ramps from zero to the corner's supply in 2 us. At 20 us the hold is let go over about 2 us, and vref is read at 41 times from 20 to 200 us, 4.5 us apart. The rest run leaves out the three start-up devices, and vref must stay below 1.0 V, the bottom of the working window. The start run keeps them, and vref must settle within 1% of the corner's working point before the run ends. The figures below are from `bin/antler block` on 2026-12-25.

| Corner | Without the start-up, greatest vref (V) | With the start-up, settled after the release (us) |
|---|---|---|
| tt | 0.504 | 13.5 |
| ss_cold | 0.665 | 27.0 |
| ss_hot | 0.272 | 13.5 |
| ff_cold | 0.655 | 13.5 |
| ff_hot | 0.348 | 9.0 |
| sf | 0.502 | 13.5 |
| fs | 0.506 | 13.5 |

Without the start-up the block stays in its zero state at every corner, and with it the block reaches its working point at every corner within 27.0 us of the release, against the 180 us that the run allows.

## Supply filter

The core and the amplifier run from vdd_f, which is vdd through Rf into Cf. Every current of the block flows through Rf, so the drop across it is the supply current times Rf and rises with temperature. It is largest at 125 C, 56.7 mV at ss_hot and 57.7 mV at ff_hot with every load of the block on vdd_f, against the 0.1 V allowed (`core_filter_drop_max`), as the operating point table gives.

From the resistor fit that `bin/antler size` prints at tt and 27 C, 715.479 ohm/um of body and 47.096 ohm of heads, each segment of Rf is 10,743.5 ohm and Rf is 5.37 kohm. From the card's nominal 2 fF/um² (sw_cap_mim_ca) and 0.15 um of width offset (sw_cap_mim_dw), each capacitor is 2.51 pF and Cf is 10.05 pF. The filter's corner is therefore at about 2.95 MHz, well above the loop's unity-gain frequency of 71.9 to 138.2 kHz that `make amp` gives in `doc/error_amp.md`. The rejection at 1 kHz comes from the loop, not from the filter.

## Layout

The layout is drawn by `layout/bandgap.tcl` in batch Magic. `doc/layout.md`, section "Bandgap block", describes the floorplan, the emitter paths and their metal2 trim, the supply filter, the compensation, the pass column, the ports and the block's checks.

![The bandgap block](bandgap.png)

The picture is drawn by `$PYTHON_EXE layout/picture.py build/gds/bandgap.gds bandgap doc/bandgap.png`.

## Verification

### Extraction

`signoff extract` extracts the block with wire resistance and capacitance into `build/extracted/bandgap.spice`, and `bin/antler collapse` joins every piece of vss into one node in `build/extracted/bandgap.collapsed.spice`. Every other net keeps its wiring. The ground mesh is most of the extraction, 17,075 of its 17,983 resistors in the build of 2026-12-25, as a count of the R elements of the two netlists gives, and an operating point on it took 4 to 18 s (row C16). signoff simulates the joined netlist through the cell's `extracted` key in `signoff/bandgap.toml`, and so do the block bench and the tc-body run. The block bench's full_tt run holds vref on the joined ground within 100 uV of the whole extraction at tt (`core_full_vref_max`), and `bin/antler block` gave 24.0 uV on 2026-12-25.

### Sign-off benches

signoff runs two benches on the block, `benches/tc.sp` for the tc row and `benches/vref.sp` for the vref_sigma row and the stretch row vref_value. Both reach the working point at the end of a sweep of the supply from zero in 20 mV steps, each point solved from the last, and the start-up leaves the block no zero state on the way. The tc bench makes the temperature, -40 to 125 C in 5 C steps, the outer sweep of the same dc analysis and takes vref at the end of each supply sweep. It prints 1e6 ppm/C, which no limit passes, when any of its 34 points lies outside 1.0 to 1.4 V, steps more than 1% from its neighbour, or has branch drops across R2a and R2b more than 5% apart. The vref bench prints no vref when its sweep ends off the supply, which voids the run.

### Block bench and tc-body run

`make block` runs the block bench, `benches/core.sp`, on the extracted block at every corner, one Make target a run, and `bin/antler block` judges the runs into `build/report/bandgap.md`. A copy of the netlist puts a 0 V source in series with each PNP emitter and one with su_p's vdd_f terminal. At each corner the op run gives the working point, the tc0 and tc1 runs sweep the temperature as the tc bench does in each resistor model, and the rest and start runs test the start-up. Model 0 is res_xhigh_po as ngspice evaluates the kit. Model 1 adds the card's body coefficient across every res_xhigh_po body and not its heads, since ngspice drops it. Every operating point and sweep point is held to the working window, with vref within 1.0 to 1.4 V, the branch currents within 5% of each other, the input offset within 5 mV and each sweep point within 1% of its neighbour. On 2026-12-25 none was off it.

`make tc-body` judges the tc0 and tc1 sweeps into `build/report/tc_body.md`, with the box TC in model 1 held to the 40 ppm/C of the tc row. It checks the body coefficient against a hand formula at tt, at -40 and 125 C. The shift of va between the two models, VEB1 with Q1's wiring, is compared with VT ln of the change of R1 that the card's coefficient gives, within 10% (`hand_body_pct`).

| Temperature (C) | Block's VEB1 shift (mV) | VT ln of R1's change (mV) | Difference |
|---|---|---|---|
| -40 | -3.211 | -3.164 | 1.48% |
| 125 | 8.715 | 8.458 | 3.04% |

These are from `bin/antler tc-body` on 2026-12-25.

### Wiring check

`make wiring` reads the two emitter paths from the extracted block, from where the amplifier senses va and vb to the PNP emitters, writes them to `design/bandgap.wiring.tcl` for the sizing, and holds them within 5 ohm of each other (`wiring_match_max`). `bin/antler wiring build/extracted/bandgap.spice` gave 24.72 ohm for the va-Q1 path and 24.73 ohm for the vb-R1-Q2 path on 2026-12-25, 0.01 ohm apart. `doc/layout.md` splits the paths into their parts.

### Results

The tc and vref figures are from `signoff sim signoff/bandgap.toml tc` and `signoff sim signoff/bandgap.toml vref --samples 40` on the extracted block, and the model 1 box TC from `bin/antler tc-body`, all run on 2026-12-25. vref is the nominal sample, and its sigma is that of 40 mismatch samples.

| Corner | Box TC, model 0, signoff (ppm/C) | Box TC, model 1, tc-body (ppm/C) | vref (V) | vref sigma (mV) |
|---|---|---|---|---|
| tt | 36.243 | 35.81 | 1.2178 | 5.48 |
| ss_cold | 38.143 | 36.92 | 1.2172 | 5.54 |
| ss_hot | 38.143 | 36.92 | 1.2109 | 6.15 |
| ff_cold | 33.959 | 35.27 | 1.2159 | 5.25 |
| ff_hot | 33.959 | 35.27 | 1.2107 | 5.99 |
| sf | 34.777 | 38.14 | 1.2155 | 5.60 |
| fs | 37.217 | 33.79 | 1.2187 | 5.40 |

| Row | Worst at | Value | Limit | Verdict |
|---|---|---|---|---|
| tc | ss_cold | 38.14274 ppm/C | at most 40 ppm/C | met |
| box tc with the card's body coefficient | sf | 38.14 ppm/C | at most 40 ppm/C | pass |
| vref_sigma | ss_hot | 0.006151258 V | at most 0.01 V | met |
| vref_value | ff_hot | 1.210729 V | 1.17 to 1.27 V | met (stretch) |

The worst box TC is 38.14 ppm/C in both models, which leaves 1.86 ppm/C under the limit. These are figures of the nominal block. Mismatch spreads the box TC, and some untrimmed mismatch samples exceed 40 ppm/C. The block bench's own model 0 sweeps lie within 0.02 ppm/C of signoff's at every corner.

## Special cases

Four limits of ngspice on this block set how every bench reaches the working point. Each is a row of `doc/design_review.rst`.

- In ngspice's hspice mode, which signoff and the project's runner select, every point of a dc sweep is solved afresh, and a fresh solve of the schematic's temperature sweep found a root at 855 V (row C13). The res_xhigh_po body's voltage coefficient turns the body negative past about 100 V across it. `signoff/bandgap.toml` therefore sets `unset ngbehavior` in signoff's start-up file, and the block bench runs without the mode, so that each point starts from the last.
- A direct operating point from a nodeset failed its first Newton steps at every cold corner, and the stepping that then reached the working point drove a res_xhigh_po body past ngspice's range in some mismatch samples (row C14). Every bench therefore reaches the working point at the end of a supply sweep.
- Temperatures set by `option temp` between supply sweeps left the extracted block's PNPs out of step and ended at vref 1.45 V at ss_cold (row C15), so the temperature is the outer sweep of one dc analysis.
- With su_n 20 um long, the operating point at zero supply stopped with an overflow at ss_cold and ss_hot (row C18), so su_n is 12 um long.

The emitter paths match at the extraction's nominal values only (row C17). Most of Q1's share is contacts and local interconnect while the trim on ve2 is metal2, and the extraction gives its resistors no temperature coefficient, so the two paths may move apart in silicon.

The amplifier's second operating point, in which the tail outruns what the load can supply and the loop latches with vref far above its working point (row C9), was not found in the drawn block. Every tc point and block bench run lies in the working window, and the 280 vref samples of the vref run lie between 1.1973 and 1.2283 V.

## Known misses

The tool's equations, with the committed wiring and the amplifier's measured offset, read the block's box TC in model 1 up to 2.27 ppm/C low, at ff_cold and ff_hot, against the 1 ppm/C that `make block` allows (`predict_block_tc`). Model 0 lies within 0.94 ppm/C. The cause is not known (row C19), and `doc/predictions.md` gives the comparison at every corner. The sizing takes the block's measured differences into the ratio, so the drawn ratio rests on the block's figures and not on the equations alone. The row is listed as `miss:tc-body-prediction` in `signoff/pending`, and `bin/antler block` reports it as a miss while it is listed and fails it once it passes while still listed.

The extracted block fails the supply rejection row at every corner, because Cc and Rc hold the pass gate to vref, so the rejection at 1 kHz is about the loop gain there. Its bench is not built yet. The supply current, line regulation and start-up time rows have no bench yet. The start-up circuit is in the block, and the held-gate runs above are the project's own test of it.
