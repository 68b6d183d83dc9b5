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

## Checks

| Check | How | Result |
|---|---|---|
| placement | `antler::pnp::check` on the slot map at every build, and on the units read back from the saved layout in `tests/layout.test` | Q1 at the centroid of Q2, dummies fill the ring |
| build DRC count | Magic's full rules, the style that signoff counts in, at every build | 0 errors |
| net check | `make net-check` runs `layout/net_check.py` on `build/gds/pnp_array.gds` with KLayout's Python module | every one of the 27 taps reaches vss through contacts and metal, and none of the 3 pins lies under metal of another net |
| DRC, LVS, extraction | `signoff run signoff/bandgap.toml` | pass, 25 devices and 3 ports, area 1,289.5 um2 |
| delta VEB | `bin/antler dveb` on `build/extracted/pnp_array.spice`, 2.5 uA into each emitter at 27 C and tt | 54.47 mV against the hand value of 53.79 mV, 1.27% high, within the 3% limit |

The net check knows the sky130 layer stack from tap through met5. It joins shapes only through drawn contacts and vias, never through the substrate or a well, and reports each tap that does not reach the named net, and each pin with metal of another net above it, with its place in um. A missing or unreadable GDS, a missing cell, a net without a label and a cell without a tap each stop it with exit code 2. Two planted faults in `signoff/bandgap.toml` show that it catches both faults on the real array.

| Fault | Patch | Caught by |
|---|---|---|
| pnp_frame_unjoined | the metal1 between the frame and the ring left out | `make net-check`, "is not joined to vss in metal" |
| pnp_vss_pin_under_e1 | the vss pin put back under the e1 column | `make net-check`, "lies under met3 of another net" |

The figures in the tables come from `make test` run by `.ci/run` on 2026-12-25.
