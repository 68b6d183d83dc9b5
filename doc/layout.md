# Layout guide

## PNP array

The cell `pnp_array` holds the two bipolar devices of the core. It is drawn by `layout/pnp_array.tcl` in batch Magic from the slot map in `design/pnp_array.tcl`, which also feeds the netlist writer `cells/pnp_array.tcl`.

| Slot | Device | Emitter |
|---|---|---|
| centre | Q1, one unit | e1 |
| the eight around the centre | Q2, eight units in parallel | e2 |
| the outer ring of sixteen | dummies | vss |

Every unit is the kit's fixed device cell for sky130_fd_pr__pnp_05v5_W3p40L3p40, placed with `getcell` as Magic's device generator does. Units are stepped at 6.44 um, the kit generator's own array step, so that neighbours share their collector rings. A metal1 frame over the collector and base rings of every unit joins all bases and collectors, and each dummy's emitter is shorted to its frame.

The emitters leave the array on metal3 columns that run across its full height, one column over each core column. The centre column carries e1 and is tied only at Q1. The two outer columns carry e2. The two rows of Q2 that share the centre column are joined on metal2 to the outer columns. The wiring is therefore mirror-symmetric about both axes of the array.

A p-tap guard ring 0.6 um wide surrounds the array 1 um outside the units, on diffusion, local interconnect and metal1, and ties the substrate to vss. Metal1 fills the gap between the frame and the ring along the whole of all four sides, so the frame, the ring and the vss pin are one metal1 net. The emitter currents of both branches therefore return to vss in metal rather than through the substrate, which neither LVS nor extraction would show, since Magic treats the substrate as one node.

| Port | Layer | Place |
|---|---|---|
| e1 | metal3 | top end of the centre column |
| e2 | metal3 | top end of the left column |
| vss | metal1 | middle of the left side of the guard ring, where no emitter column passes over it |

## Resistor array

The cell `res_array` holds the three resistors of the core. R2a runs from vref to va, R2b from vref to vb, and R1 from vb to ve2. It is drawn by `layout/res_array.tcl` in batch Magic, and `cells/res_array.tcl` types out its netlist. Both read the segment order in `design/res_array.tcl` and the segment counts and lengths in the committed sizes `design/bandgap.sizes.tcl`, through `lib/antler/resarray.tcl`.

Every segment is res_xhigh_po, 2.85 um wide, drawn by Magic's sky130 generator at build time with no guard ring of its own. The 42 segments stand in one row at the generator's own step of 3.33 um, all in the same direction, each centred on the row's axis.

| Resistor | Segments | Ends |
|---|---|---|
| R2a | 18 of 14.96 um and a trim segment of 12.89 um next to va | vref, va |
| R2b | the same, in the mirror image of R2a | vref, vb |
| R1 | 2 of 14.96 um in the centre of the row | vb, ve2 |
| dummies | one of 14.96 um at each end, both heads on vss | vss |

Each R2 has a tap after its ninth segment from vref, on ta and tb, for the amplifier's tapped sensing. The segments of R2a sit in the slots that mirror those of R2b about the row's centre, and the order is chosen so that R2a, R2b, the part of each above its tap and the part below it all have their length-weighted centroids near the row's centre. The build fails when a centroid is further off than 0.05 um for a whole resistor or 0.25 um for a part. The drawn order gives 0.027 um for each R2 and 0.185 um and 0.117 um for the parts, and R1 is centred exactly.

Segments in series join in metal at their heads, so every segment carries the same two heads. Each head's metal1 pad has a metal1 stub to a metal2 track in a channel above or below the row. R2a and R2b start at vref on top and zigzag, and R1 starts on the side where R2b ends, so that each net has its heads in one channel. The tracks are assigned so that each net of R2b lies on the track of its mirror in R2a, unless the two cross the centre. The top channel has 7 tracks and the bottom channel 4.

A p-tap guard ring 0.6 um wide surrounds the row and both channels, 1 um outside the segments' implants, on diffusion, local interconnect and metal1. Both heads of each end dummy are tied to the ring on metal1.

| Port | Layer | Place |
|---|---|---|
| vref | metal2 | top track, over the first segment of R2a |
| ta, tb | metal2 | bottom tracks, over the ninth segment of R2a and R2b |
| va, vb | metal2 | bottom tracks, over the last segment of R2a and R2b |
| ve2 | metal2 | bottom track, over the second segment of R1 |
| vss | metal1 | middle of the left side of the guard ring |

The cell's area with its ring, in the table below, is over the 4,000 um2 that the architecture's area budget gives the resistor array (review row C5).

Both layout scripts write the GDS before the build's DRC count. After a check in the full rules, Magic writes the generator's segments without their urpm layer, and the kit's extraction then reads them as res_generic_po (review row C4).

## Checks

### PNP array

| Check | How | Result |
|---|---|---|
| placement | `antler::pnp::check` on the slot map at every build, and on the units read back from the saved layout in `tests/layout.test`, whose roles are compared with those the layout check reads from the emitter nets | Q1 at the centroid of Q2, dummies fill the ring |
| build DRC count | Magic's full rules, the style that signoff counts in, at every build | 0 errors |
| net check | `make net-check` runs `layout/net_check.py` on `build/gds/pnp_array.gds` with KLayout's Python module | every one of the 27 taps reaches vss through contacts and metal, and none of the 3 pins lies under metal of another net |
| layout check | `make layout-check`, described below | pass |
| DRC, LVS, extraction | `signoff run signoff/bandgap.toml` | pass, 25 devices and 3 ports, area 1,289.5 um2 |
| delta VEB | `bin/antler dveb` on `build/extracted/pnp_array.spice`, 2.5 uA into each emitter at 27 C and tt | 54.47 mV against the hand value of 53.79 mV, 1.27% high, within the 3% limit |

The net check knows the sky130 layer stack from tap through met5. It joins shapes only through drawn contacts and vias, never through the substrate or a well, and reports each tap that does not reach the named net, and each pin with metal of another net above it, with its place in um. A missing or unreadable GDS, a missing cell, a net without a label and a cell without a tap each stop it with exit code 2. Two planted faults in `signoff/bandgap.toml` show that it catches both faults on the real array.

### Resistor array

| Check | How | Result |
|---|---|---|
| order | `antler::resarray::check` on the order at every build | dummies at both ends, R2b the mirror of R2a, centroids within their limits |
| build DRC count | Magic's full rules at every build | 0 errors |
| layout check | `make layout-check` | pass, 42 segments in one row |
| DRC, LVS, extraction | `signoff run signoff/bandgap.toml`, with wire resistance extracted (`parasitics = "rc"`) | pass, area 5,421.3 um2 |
| drawn ratio | `make ratio`, described in `doc/predictions.md` | R2a / R1 and R2b / R1 within 0.1% of the target ratio |

LVS merges resistors in series and does not compare resistor bodies, so it cannot see a wrong segment length. The drawn-ratio bench does.

### Layout check

`layout/layout_check.py` reads a GDS with KLayout's Python module, flattens the named cell and finds the devices by their layers, not by instance or cell names. A PNP unit is a box on the kit's PNP marker layer with its emitter, base and collector, and a res_xhigh_po segment is a poly piece under the poly resistor marker and urpm, whose two heads are the poly outside the marker. Nets come from the drawn contacts and metal only, never from the substrate or a well.

| Array | The check fails when |
|---|---|
| PNP array | a slot next to a core unit holds no unit, or a unit there has its emitter, base or collector off vss in metal |
| resistor row | either end segment is not a dummy with both heads on vss in metal, or a segment is missing inside the row |
| either | no p-tap polygon with a hole surrounds every device of the array, or a piece of the ring does not reach vss in metal |

A unit is a dummy when its emitter is on vss. The check prints each fault with its place in um, and ends with a count of units, segments and faults. It exits 1 on a fault and 2 when it cannot judge, which is a missing or unreadable GDS, a missing cell, no vss label or no devices at all. With `--roles` it prints each PNP array's slot map from the emitter nets, which `tests/layout.test` compares with the roles that the instance names give. `tests/layout_check.test` draws small layouts at test time, among them a dummy missing at a corner and at an edge, a cut tie and a ring with a gap of one 5 nm grid step.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| pnp_frame_unjoined | the metal1 between the frame and the ring left out | `make net-check`, "is not joined to vss in metal" |
| pnp_vss_pin_under_e1 | the vss pin put back under the e1 column | `make net-check`, "lies under met3 of another net" |
| pnp_dummy_removed | the ring dummy in the middle of the top row left out with its frame | `make layout-check`, "PNP array: dummy position" |
| pnp_guard_ring_removed | the bottom side of the PNP guard ring left out | `make layout-check`, "PNP array: guard ring is not closed" |
| res_dummy_removed | the dummy at the left end of the resistor row left out | `make layout-check`, "resistor row: no dummy at the left end" |
| res_guard_ring_removed | the top side of the resistor row's guard ring left out | `make layout-check`, "resistor row: guard ring is not closed" |

The four dummy and ring faults were built in copies of the project, and each passed signoff's drc and lvs there with 0 errors in Magic's full rules, so only the layout check catches them. LVS drops shorted dummies and treats a tap as a wire.

The figures in the tables come from `make test` run by `.ci/run` on 2026-12-25.
