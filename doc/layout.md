# Layout guide

## PNP array

The cell `pnp_array` holds the two bipolar devices of the core. It is drawn by `layout/pnp_array.tcl` in batch Magic from the slot map in `design/pnp_array.tcl`, which also feeds the netlist writer `cells/pnp_array.tcl`.

| Slot | Device | Emitter |
|---|---|---|
| centre | Q1, one unit | e1 |
| the eight around the centre | Q2, eight units in parallel | e2 |
| the outer ring of sixteen | dummies | vss |

Every unit is the kit's fixed device cell for sky130_fd_pr__pnp_05v5_W3p40L3p40, placed with `getcell` as Magic's device generator does. Units are stepped at 6.44 um, the kit generator's own array step, so that neighbours share their collector rings. A metal1 frame over the collector and base rings of every unit joins all bases and collectors, and each dummy's emitter is shorted to its frame.

The emitters leave the array on metal3 columns that run across its full height, one column over each core column. The centre column carries e1 and is tied only at Q1. The two outer columns carry e2. Each core unit's metal2 pad reaches out over its base rings to two via2 arrays, one on each side of the centre column, 0.8 um by 1.6 um each. A unit under a column of its own net has one metal3 plate across both arrays, joined to the column. The two Q2 units under the e1 column have a plate on each side of it instead, each joined on metal3 to the plate of the Q2 unit beside it, and their rows are joined on metal2 to the outer columns as well. The wiring is therefore mirror-symmetric about both axes of the array.

Every core unit reaches its pin through the same cuts inside its own footprint, so that no unit's emitter path leans on a neighbour's vias.

| Cut | Each of Q1 and the eight Q2 |
|---|---|
| licon | 49 |
| mcon | 36 |
| via | 49 |
| via2 | 16 |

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
| R2a | 18 of 14.95 um and a trim segment of 13.08 um next to va | vref, va |
| R2b | the same, in the mirror image of R2a | vref, vb |
| R1 | 2 of 14.95 um in the centre of the row | vb, ve2 |
| dummies | one of 14.95 um at each end, both heads on vss | vss |

The amplifier senses va and vb themselves, so neither R2 has a port part-way along it. The segments of R2a sit in the slots that mirror those of R2b about the row's centre, and the order is chosen so that R1, R2a and R2b all have their length-weighted centroids near the row's centre. The build fails when any of the three is further off than 0.05 um. The layout check holds the three centroids within 0.05 um of each other, which for mirror images means 0.025 um from the centre.

Each slot of R2a lies an odd number of half slots from the centre, so the distances of its 19 segments cannot cancel in full. The trim segments stand 3.5 slots from the centre, where the trim's shortfall against a full segment balances the half slot left over. The drawn order keeps the three centroids within 0.05 um of each other for any trim from 12.22 um to 13.42 um.

| Centroid from the row's centre | Drawn |
|---|---|
| R1 | 0 |
| R2a | +0.011 um |
| R2b | -0.011 um |

Segments in series join in metal at their heads, so every segment carries the same two heads. Each head's metal1 pad has a metal1 stub to a metal2 track in a channel above or below the row. R2a and R2b start at vref on top and zigzag, and R1 starts on the side where R2b ends, so that each net has its heads in one channel. The tracks are assigned so that each net of R2b lies on the track of its mirror in R2a, unless the two cross the centre. The top channel has 7 tracks and the bottom channel 4.

A p-tap guard ring 0.6 um wide surrounds the row and both channels, 1 um outside the segments' implants, on diffusion, local interconnect and metal1. Both heads of each end dummy are tied to the ring on metal1.

| Port | Layer | Place |
|---|---|---|
| vref | metal2 | top track, over the first segment of R2a |
| va, vb | metal2 | bottom tracks, over the last segment of R2a and R2b |
| ve2 | metal2 | bottom track, over the second segment of R1 |
| vss | metal1 | middle of the left side of the guard ring |

The cell's area with its ring, in the table below, is over the 4,000 um2 that the architecture's area budget gives the resistor array (review row C5).

Every layout script writes the GDS before the build's DRC count. After a check in the full rules, Magic writes the generator's segments without their urpm layer, and the kit's extraction then reads them as res_generic_po (review row C4).

## Error amplifier

The cell `error_amp` holds the telescopic amplifier of `cells/error_amp.spice`. It is drawn by `layout/error_amp.tcl` in batch Magic from the device list in `design/error_amp.tcl` and the pair's unit width `amp_pair_width` in the committed sizes, read through `lib/antler/amp.tcl` as the netlist writer `cells/error_amp.tcl` reads them. Each unit of the netlist, dummies included, is one cell placed under the netlist's instance name. The cells come from Magic's sky130 generator at build time, with no guard ring of their own and with gate contacts on one side only. A unit may be drawn in several fingers, and the build fails when a finger's width falls off the 5 nm grid.

| Group | Fingers of a unit |
|---|---|
| pair_p, pair_n, bias_top | 4 |
| tail, bias, cascode_p, cascode_n, load_cascode_p, load_cascode_n | 2 |
| load_p, load_n, sink, cascode_bias | 1 |

The cell stacks three bands, the input pair at the bottom, the NMOS row above it and the PMOS row in an n-well at the top. A is a unit of pair_p, B one of pair_n, P one of load_p and N one of load_n.

| Band | Units, left to right |
|---|---|
| PMOS row | cascode_bias, load_cascode_p, dummy, P, N, N, P, dummy, load_cascode_n |
| NMOS row | cascode_p, the first half of the tail units rounded up, bias_top, bias, sink, the rest of the tail units, cascode_n |
| pair, top row | dummy, A, B, dummy |
| pair, bottom row | dummy, B, A, dummy |

The pair is a common-centroid quad. The bottom row is drawn upside down, so that both rows have their gate contacts on the outside and face each other across a p-tap spine. Five metal2 tracks run over each row across the whole quad, two for the gates, two for the drains and one for the tail. A takes the gate and drain tracks nearer its gate contacts in the top row and the farther ones in the bottom row, and B the other way round, so both sides sit under the same tracks and each has one near and one far contact. Every gate stub runs as far as the farther gate track. Metal3 columns beside the quad join its rows, inp, d1 and tail on the left and their mirror images inn, d2 and tail on the right, and the d1, d2 and tail columns go on up to the channel under the NMOS row. The strips and gate of each dummy are joined in metal1 and tied to the guard ring's side.

Between the bands, channels of metal2 tracks carry the nets along the rows. NMOS strips reach down in metal1 to their track and NMOS gates up, with a stub from the joined gate contacts over each finger. The PMOS row is drawn upside down, so its gates reach down into the same channel and its strips up. The drains of the loads and the sources of the load cascodes reach the n5 and n6 tracks and carry on as far as the farther one, and the two tracks span the same length. The sources of the loads and every strip of the load dummies reach the n-tap in metal1. The drains of each cascode pair, x1 and out, rise on mirror-image metal3 columns from the NMOS cascode's drain to the load cascode's drain. The diodes bias, bias_top and cascode_bias join their drain strip to their gate in metal1.

| Channel | Tracks, from the bottom |
|---|---|
| under the NMOS row | d1 on the left and d2 on the right, tail, vss, cb |
| between the rows | cb, bias, cp, x1 |
| over the PMOS row | n5, n6 |

A p-tap guard ring 0.6 um wide surrounds the cell 1 um outside the pair, the columns and the n-well, on diffusion, local interconnect and metal1, and ties the substrate to vss. The spine between the pair's rows is the same band, joined to the ring's sides. A second p-tap crosses the channel under the NMOS row on diffusion and local interconnect only, since the NMOS strips cross it in metal1. Without the two the middle of the pair and of the NMOS row lie more than 15 um from p-tap, which Magic's latch-up rule LU.2 refuses. An n-tap 0.6 um wide, tied to vdd, runs along the top of the n-well and down both its ends.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | n-tap along the top of the well, on the cell's centre line |
| vss | metal1 | left side of the guard ring, beside the pair |
| inp | metal3 | left column, between the pair's rows |
| inn | metal3 | right column, between the pair's rows |
| out | metal3 | out column, between the NMOS and PMOS rows |
| bias | metal2 | bias track between the rows, over bias_top |

With the committed sizes of 2026-12-25 (a 33 um pair unit of 8 um length, three tail units and 7.2 by 16 um loads) the cell is 150.80 um by 50.82 um across the ring, as `make build/gds/error_amp.gds` printed that day, and signoff gives its area as 7,714.1 um2. That is far over the 1,500 um2 that the architecture's area budget planned for the amplifier. The pair's eight units alone hold 2,112 um2 of gate.

## Bandgap block

The cell `bandgap` is the whole core. It holds the PNP array, the resistor array and the error amplifier as instances of their own cells, and draws the supply filter, the pass device, the compensation network and the start-up around them. It is drawn by `layout/bandgap.tcl` in batch Magic, with the helpers in `lib/antler/blocklayout.tcl`, from the design in `design/core.tcl` and `design/error_amp.tcl` and from the committed sizes. The three cells are read from their built GDS and written back unchanged. The build fails when the design's blocks, ports or start-up devices differ from those that the floorplan joins.

### Floorplan

The block stacks three bands. The resistor array lies on top with the row of filter capacitors over it, the amplifier lies at the bottom with its input pair lowest, and the middle band holds the rest.

| Band | Left to right |
|---|---|
| top | the resistor array under the four capacitors of Cf |
| middle | the Rf row, the vdd_f drop, the pass column, su_n and su_pull, the PNP array, Cc over the Rc row |
| bottom | the amplifier |

The PNP array sits 1 um under the resistor array, placed so that its e1 and e2 columns lie under the va and ve2 pins and the metal3 straps between them are mirror images, apart from the trim on ve2. The amplifier is centred on the midpoint of the vb and va pins, which is also the mirror axis of its inputs. Metal1 bridges join the PNP array's guard ring to the rings of the resistor array and of the amplifier, two bridges 4 um wide to each, and the rings of the Rf and Rc rows reach the resistor array's ring by bridges of their own. Every ring of the block is therefore one vss net in metal1.

![The bandgap block](bandgap.png)

`doc/bandgap.png` draws the built block on diffusion, poly, metal1 to metal4 and capm, and names each group of instances by its Magic instance name, in capitals. The resistor rows of Rf and Rc carry no instance names and stand unlabelled. The picture is written by `$PYTHON_EXE layout/picture.py build/gds/bandgap.gds bandgap doc/bandgap.png`, which fails with a message on a missing GDS, a missing cell or an output it cannot write.

### Emitter paths

The amplifier senses va and vb at its input gates, so the wiring that counts in each branch runs from there to the PNP emitters. The va-Q1 path runs from the inn gates up the va lane near the block's right edge, along a metal3 run over the resistor array's bottom channel to the va strap, and down the e1 column to Q1. The vb-R1-Q2 path has two parts. vb runs from the inp gates up the vb lane near the block's left edge and along its own metal3 run to R1's top, and ve2 runs from R1's foot down the ve2 strap and the e2 columns to the eight Q2 units. `antler::extracted::wiring` reads each part from the rc extraction, and the architecture holds the two paths within 5 ohm (`wiring_match_max` in `design/core.tcl`).

Most of the va-Q1 path lies inside the Q1 unit, whose own emitter contacts and local interconnect come to about 24 ohm, while the eight Q2 units share theirs in parallel. A metal2 trim in series on the ve2 route makes up the difference. The ve2 strap is cut into an upper piece on the resistor array's ve2 track and a lower piece on the e2 column, and a metal2 meander of four lines joins them. The lines are 0.3 um wide and 5.34 um long at a pitch of 0.57 um, and lie in the strip between the resistor array's lowest metal2 and the top of the PNP array's metal2, left of the strap. The first and the last line land on their pieces through a row of four via2 cuts each. The trim stands over the resistor array's ring, just above the left part of the PNP array, more than 6 um from the vb run and more than 11 um from g, su and the input lanes. Its 9.61 ohm of drawn metal2, at the 0.125 ohm a square that Magic extracts for metal2, and its two via2 rows add 10.49 ohm to ve2.

| Wiring | Without the trim (ohm) | With the trim (ohm) |
|---|---|---|
| va, the sensed va to Q1's emitter | 24.72 | 24.72 |
| vb, the sensed vb to R1's top | 8.18 | 8.18 |
| ve2, R1's foot to the Q2 emitters | 6.06 | 16.55 |
| va-Q1 path | 24.72 | 24.72 |
| vb-R1-Q2 path | 14.24 | 24.73 |
| vb-R1-Q2 path less va-Q1 path | -10.48 | 0.01 |

The figures come from `bin/antler wiring build/extracted/bandgap.spice`, run on 2026-12-25 on the extraction of `make build/extracted/bandgap.spice`, once on the block as it stood before the trim and once with it. The match holds at the extraction's nominal sheet and contact values. The trim is metal2, while most of Q1's own share is contacts and local interconnect, so the two do not track each other over process and temperature.

### Supply filter

Cf is four cap_mim_m3_1 capacitors of 35.3 um by 35.3 um in one row, centred on the block over the resistor array. The row stands 1.34 um (capm.11) clear of the metal3 runs of va and vb. The bottom plates abut into one metal3 plate, tied to the top side of the resistor array's ring by a stack beside each of the first three capacitors, and a metal4 bus above the row joins the top plates. A metal4 drop 2 um wide at the left of the middle band takes vdd_f from the first top plate down to the amplifier's n-tap.

Rf is two res_xhigh_po segments of the core's unit, 2.85 um by 14.95 um, in parallel, with a dummy at each end, in a row of its own inside a p-tap ring at the left of the middle band. The top heads join on metal1 and metal2 into vdd_f, which runs on metal2 to the pass column's n-tap and to the metal4 drop. The bottom heads join into the vdd pin.

### Compensation

Cc is one cap_mim_m3_1 capacitor of 35.3 um by 35.3 um, placed right of the PNP array and so as far from the va lane as the band allows. Its top plate is on g and its bottom plate on comp. Rc is one res_xhigh_po_0p69 segment 28 um long with a dummy at each end, in a row inside its own ring under the right edge of Cc. Its top head reaches vref on metal2 through the right vref spine inside the resistor array's ring, and its bottom head reaches Cc's bottom plate through a stack beside the capm.

g leaves the amplifier's out column on metal4 and rises to Cc's top plate. It runs on metal4 along the gap under the PNP array, clear of the emitter columns, to the pass gates and to the drain of su_pull.

### Pass column and start-up

The pass column holds su_p at the top and below it the eight pass units and the copy, each a pfet_01v8_lvt 2 um wide and 4 um long. The units stand one above the other at the pitch where neighbours share their gate contact rows, so that all their gates are one poly. The column lies in one n-well with an n-tap along its left side, which takes every source in metal1 and reaches vdd_f. The pass drains join on metal2 and rise on metal3 to the vref run, the copy's drain runs on metal4 to the amplifier's bias input, and the gates join on metal2 and drop to g on metal4.

The start-up nfets su_n and su_pull stand right of su_p and level with it, over a p-tap strip that a metal1 line ties to the PNP array's ring. The gates of su_p and su_n rise on metal3 to the vref run, a metal2 line joins the drains of su_p and su_n to the gate of su_pull as su, and the drain of su_pull reaches g on metal4.

The vref run is metal3 along the top of the middle band. It reaches the resistor array's vref track through the left vref spine inside the array's ring.

### Ports

| Port | Layer | Place |
|---|---|---|
| vdd | metal2 | the bar over Rf's bottom heads |
| vss | metal1 | the right bridge between the PNP array's ring and the resistor array's ring |
| vref | metal2 | the left vref spine, where the vref run meets it |

vdd_f is labelled on metal2 over Rf's top heads, which names the net in the extraction without making it a port.

The block is 151.06 um by 132.21 um, 19,971.6 um2, as `make build/gds/bandgap.gds` printed it on 2026-12-25 with the trim, and signoff gives its area as 19,970 um2. The trim added no area, and the block stays within the 20,000 um2 of the stretch figure `area`.

## Checks

### PNP array

| Check | How | Result |
|---|---|---|
| placement | `antler::pnp::check` on the slot map at every build, and on the units read back from the saved layout in `tests/layout.test`, whose roles are compared with those the layout check reads from the emitter pins | Q1 at the centroid of Q2, dummies fill the ring |
| build DRC count | Magic's full rules, the style that signoff counts in, at every build | 0 errors |
| net check | `make net-check`, described below | every one of the 27 taps reaches vss through contacts and metal, and none of the 3 pins lies under metal of another net |
| layout check | `make layout-check`, described below | pass, Q1 at the array's centre and every emitter path as in the table above |
| DRC, LVS, extraction | `signoff run signoff/bandgap.toml` | pass, 25 devices and 3 ports, area 1,289.5 um2 |
| delta VEB | `bin/antler dveb` on `build/extracted/pnp_array.spice`, 2.5 uA into each emitter at 27 C and tt | 54.47 mV against the hand value of 53.79 mV, 1.27% high, within the 3% limit |

### Net check

`make net-check` runs `layout/net_check.py` with KLayout's Python module on every built layout, and checks each even after one fails. The check knows the sky130 layer stack from tap through met5 and joins shapes only through drawn contacts and vias, never through the substrate or a well. Diffusion is cut at every gate, so a transistor's source and drain stay two nets.

The check takes a cell's ground net and, for a cell with pfet devices, the net of its n-wells, as `net_check.py GDS CELL NET [WELL_NET]`. The Makefile gives each checked cell its nets.

| Cell | Nets | Taps |
|---|---|---|
| pnp_array | vss | every tap reaches vss, the units' base rings in their n-wells included |
| res_array | vss | every tap reaches vss |
| error_amp | vss, vdd | a tap outside every n-well reaches vss, a tap in an n-well reaches vdd, and every n-well holds a tap |

Each named net is the one its pin is on. The pin is the net's label in the cell itself on drawn metal, the first one over a pin shape when there is one. A second label of the same name on a separate net joins nothing in the layout, so the check reports it with its place. It also reports each tap that does not reach its net, each n-well without a tap, and each pin with metal of another net above it, with its place in um.

| Exit code | Meaning |
|---|---|
| 0 | pass |
| 1 | at least one fault, each printed with its place |
| 2 | cannot judge: a missing or unreadable GDS, a missing cell, a net without a label, a cell without a tap, or a crash of the check itself |

### Resistor array

| Check | How | Result |
|---|---|---|
| order | `antler::resarray::check` on the order at every build | dummies at both ends, R2b the mirror of R2a, centroids within the limit |
| build DRC count | Magic's full rules at every build | 0 errors |
| net check | `make net-check` | the ring is the one tap and reaches vss, and none of the 5 pins lies under metal of another net |
| layout check | `make layout-check` | pass, 42 segments in one row, centroids as in the table above |
| DRC, LVS, extraction | `signoff run signoff/bandgap.toml`, with wire resistance extracted (`parasitics = "rc"`) | pass, area 5,419.8 um2 |
| drawn ratio | `make ratio`, described in `doc/predictions.md` | R2a / R1 and R2b / R1 within 0.1% of the target ratio |

LVS merges resistors in series and does not compare resistor bodies, so it cannot see a wrong segment length. The drawn-ratio bench does.

### Error amplifier

| Check | How | Result |
|---|---|---|
| floorplan | the layout script at every build, against the design's groups and unit counts | every group placed, two units of each side of the pair and of the load, four pair dummies and two load dummies |
| build DRC count | Magic's full rules at every build | 0 errors |
| ports | `tests/layout.test` on the saved layout | vdd, vss, inp, inn, out and bias, each on metal, in the netlist's order |
| DRC, LVS, extraction | `make signoff`, with capacitance extracted only (`doc/error_amp.md` gives the reason) | pass, 25 devices and 6 ports, area 7,714.1 um2, 644 fF of wiring |
| extracted netlist | `make build/extracted/error_amp.spice` | 60 transistors, one for each finger, 18 of them in dummies |
| net check | `make net-check` | the guard ring, its spine and the p-tap under the NMOS row are one p-tap and reach vss, the n-tap reaches vdd, and none of the 6 pins lies under metal of another net |
| layout check | `make layout-check` | pass, 25 MOS devices, the two sides of the pair on one gate centroid and those of the load on another, a dummy at both ends of each of the three rows, the ring closed |

The figures in this table come from those commands run on 2026-12-25 with the committed sizes. The net check and the layout check results come from `make layout`, `make net-check` and `make layout-check` run that day in a copy of the project with a pair unit of 33 um, and both checks also passed on the amplifier built there with a unit of 41.5 um and of 52 um.

### Bandgap block

| Check | How | Result |
|---|---|---|
| floorplan | the layout script at every build, against the design's blocks, ports and start-up devices | every block and device placed, the ve2 trim between the arrays' metal2 and clear of the left vref spine, the emitter straps equally wide |
| build DRC count | Magic's full rules at every build | 0 errors |
| net check | `$PYTHON_EXE layout/net_check.py build/gds/bandgap.gds bandgap vss vdd_f` | pass, 7 p-taps, 25 PNP bases, 2 n-taps and 3 pins |
| layout check | `$PYTHON_EXE layout/layout_check.py build/gds/bandgap.gds bandgap vss vdd_f` | pass, 25 PNP units in 1 array, 49 resistor segments in 3 rows, 37 MOS devices |
| DRC, LVS | `signoff run signoff/bandgap.toml --only drc,lvs` | pass, 116 devices and 3 ports |
| emitter paths | `bin/antler wiring build/extracted/bandgap.spice` | within 5 ohm, as the table under Emitter paths gives |

The results in this table come from those commands run on 2026-12-25 on the block built with the trim.

### Layout check

`layout/layout_check.py` reads a GDS with KLayout's Python module, flattens the named cell and finds the devices by their layers, not by instance or cell names. A PNP unit is a box on the kit's PNP marker layer with its emitter, base and collector, and a resistor segment is a poly piece under the poly resistor marker, whose two heads are the poly outside the marker. A MOS device is a piece of diffusion with poly across it. Each piece of poly over the diffusion is a finger, whose gate length runs between the two strips of diffusion beside it, and the device's width is the sum of its fingers' widths. A device's kind is the set of implants and markers over it, lvtn among them, and nsdm or psdm tells an nfet from a pfet. Nets come from the drawn contacts and metal only, never from the substrate or a well, and diffusion is cut at every gate.

The check takes the same nets as the net check, `layout_check.py [--roles] GDS CELL NET [WELL_NET]`. An nfet is held off by the first net and a pfet by the well net, and a cell with pfet devices needs the well net. Every net is named by its pin, found as the net check finds it. A tie to vss counts only when it reaches the vss pin through drawn shapes, and a second vss label on a separate island is reported. The core's devices are named by the pins they reach.

| Device | Found as |
|---|---|
| Q1 | the unit whose emitter reaches e1 |
| Q2 | the units whose emitters reach e2 |
| PNP dummy | a unit whose emitter is on vss |
| R2a | the chain of segments from vref to va |
| R2b | the chain of segments from vref to vb |
| R1 | the chain of segments from vb to ve2 |
| resistor dummy | a segment with both heads on vss |
| MOS dummy | a device with every gate and every strip of diffusion on its rail, vss for an nfet and vdd for a pfet |
| input pair, inp side | the other devices whose gates reach inp |
| input pair, inn side | the other devices whose gates reach inn |
| load | the other pfet devices with a strip on vdd, a strip off it, and the gate on none of their own strips, which leaves out diode-connected devices such as cascode_bias |
| load, input side | the load devices on the drain net that shares a device with the load's gate net, n5 through load_cascode_p to x1 |
| load, output side | the load devices on the other drain net, n6 |

The load's two drain nets carry no label, so the check finds them by connectivity. When it cannot tell the input side, because both drain nets or neither share a device with the gate net, it names the two sides first and second from the left, and judges them all the same.

The units of both sides of the pair, or of the load, stand in rows, each of the units whose diffusions overlap in height. At each end of a row, the nearest device beside the end unit whose diffusion overlaps it in height must stand within the empty-position limit, in steps of the row, and be a dummy. In the amplifier these rows are the pair's two rows and the load row.

A guard ring is the p-tap outside every well and every PNP unit whose outline surrounds an array or, where none does, the open pieces of tap that lie nearer to it than to any other array and within the reach limit. All the MOS devices of a cell make one array, the amplifier, so its ring goes round the whole cell. Each side's band is read from the tap beside the array, so the four sides may differ in width and distance. Tap that runs on from a side to the array's devices, such as the amplifier's spine and the p-tap under its NMOS row, belongs to the ring's piece but not to its band, so its rows or columns are left out when the side is read. A side left out takes its outer edge from the sides that still reach past the array, or else from its opposite side, and its width from the opposite side.

| Array | The check fails when |
|---|---|
| PNP array | a slot next to a core unit holds no unit, or a dummy has its emitter, base or collector off vss in metal |
| PNP array | a dummy is not the core units' device or its emitter differs from theirs in width or length |
| PNP array | not exactly one unit reaches e1, or none reaches e2 |
| PNP array | Q1 or the centroid of Q2 lies further from the array's centre than the limit |
| PNP array | Q1 and the eight Q2 do not all have the same count of each cut on their emitter paths, counted on the emitter's net inside the unit from the diffusion up to the pin's metal |
| resistor row | either end segment is not a dummy with both heads on vss in metal, or a segment is missing inside the row |
| resistor row | a dummy is not the active segments' device, or differs from them in width or length |
| resistor row | no chain of segments joins the pins of R1, R2a or R2b |
| resistor row | the length-weighted centroids of R1, R2a and R2b along the row lie further apart than the limit |
| amplifier | no device has its gate on inp, or none on inn |
| amplifier | the two sides of the pair, or of the load, differ in unit count or in total gate width by more than the limit, or a unit's gate length differs from the most common one by more than the limit |
| amplifier | the gate-area centroids of the two sides of the pair, or of the load, lie further apart than the limit |
| amplifier | the load's devices drain into other than two nets, or their gates lie on more than one net |
| amplifier | nothing stands beside an end unit of a row within the limit, or the device there has a gate or a strip off its rail in metal |
| amplifier | a dummy is not the units' device, or differs from them in finger count, or in total width or gate length by more than the limit |
| any | no guard ring surrounds the array, or a piece of it does not reach vss in metal |
| any | the tap, li1 or metal1 of the ring has a break, a piece without the layer that reaches across the band from its outer to its inner edge |
| any | a side's licon or mcon row, from one outer corner to the other, leaves a stretch without a cut longer than the limit |

The active devices and the core units that a dummy is compared with are the most common device, width and length among them, so the trim segment does not count. A MOS dummy is compared with the units of both sides of its pair or load.

| Limit | Value | In `layout_check.py` |
|---|---|---|
| spread of the centroids of R1, R2a and R2b | 0.05 um | `CENTROID_SPREAD` |
| Q1 and the centroid of Q2 from the array's centre | 0.05 um | `CENTRE_OFFSET` |
| a dummy's width and length against the active devices' | 0.01 um | `DUMMY_SIZE` |
| the gate centroids of the two sides of the pair or of the load | 0.05 um | `GATE_CENTROID` |
| a side's total gate width against the other side's, and a unit's gate length against the most common | 0.01 um | `SIDE_SIZE` |
| stretch of a ring side without licon or mcon | 1 um | `CONTACT_GAP` |
| gap in a ring's tap, li1 or metal1 | none | |
| neighbours in one row | at most 4 steps apart | `ROW_BREAK` |
| neighbours with no empty position between, and a MOS dummy from the end unit of its row | at most 1.5 steps apart | `EMPTY_POSITION` |
| an open ring piece from the array it belongs to | at most 2 steps | `RING_REACH` |

The check prints each fault with its place in um, and ends with a count of units, segments, MOS devices where there are any, and faults. With `--roles` it prints each PNP array's slot map from the emitter pins, which `tests/layout.test` compares with the roles that the instance names give.

| Exit code | Meaning |
|---|---|
| 0 | pass |
| 1 | at least one fault |
| 2 | cannot judge: a missing or unreadable GDS, a missing cell, no vss label, no label for a pin that the devices need (inp and inn where there are MOS devices), pfet devices without a well net or a well net without a label, no devices at all, or a crash of the check itself, the imports included |

`tests/layout_check.test` draws small layouts at test time with `tests/cases/draw_layout_cases.py`, each a PNP array and a resistor row in rings whose four sides all differ, and with `tests/cases/draw_amp_cases.py`, each a quad of two-finger nfet units about a p-tap spine and a row of pfet load units with a cascode in an n-well, in one ring. They include a case for each fault above, and a case just inside and one just past each limit. `tests/net_check.test` draws its own with `tests/cases/draw_net_cases.py`, among them an n-tap joined to vdd and one apart from it, and a tap that reaches vss only through a transistor's source and drain. `tests/cases/planted_crash.py` runs either check with an exception planted in the import of KLayout, in the netlist extraction or in the printing of the verdict, and the tests hold each to exit code 2.

When a Magic build fails, the Makefile removes the layout of the last good build before Magic starts, and the layout Magic wrote before it failed after it stops. `tests/layout.test` shows both on a copy of the project.

### Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| pnp_frame_unjoined | the metal1 between the frame and the ring left out | `make net-check`, "is not joined to vss in metal" |
| pnp_vss_pin_under_e1 | the vss pin put back under the e1 column | `make net-check`, "lies under met3 of another net" |
| pnp_dummy_removed | the ring dummy in the middle of the top row left out with its frame | `make layout-check`, "PNP array: dummy position" |
| pnp_guard_ring_removed | the bottom side of the PNP guard ring left out | `make layout-check`, "PNP array: guard ring is not closed" |
| res_dummy_removed | the dummy at the left end of the resistor row left out | `make layout-check`, "resistor row: no dummy at the left end" |
| res_guard_ring_removed | the top side of the resistor row's guard ring left out | `make layout-check`, "resistor row: guard ring is not closed" |
| res_guard_ring_metal_cut | the metal1 of the resistor ring's right side cut over 1 um, its tap whole | `make layout-check`, "resistor row: guard ring metal1 is broken" |
| pnp_guard_ring_bare_tap | the right side of the PNP ring drawn as bare tap | `make layout-check`, "PNP array: guard ring li1 is broken" |
| res_guard_ring_no_contacts | the left side of the resistor ring drawn without licon and mcon | `make layout-check`, "resistor row: guard ring has no licon" |
| res_dummy_half_length | the left resistor dummy at half the active length | `make layout-check`, "um long, the active segments" |
| res_dummy_narrow | the left resistor dummy 1.41 um wide | `make layout-check`, "um wide, the active segments" |
| pnp_via2_left_out | one via2 array of a Q2 unit left out, the unit still on e2 | `make layout-check`, "reaches e2 through" |
| res_r2_segments_swapped | a segment of R2a and one of R2b swapped after the order check, centroids 0.375 um apart | `make layout-check`, "the centroids of R1, R2a and R2b lie" |
| pnp_q1_swapped | Q1 and the Q2 above it swapped after the placement check | `make layout-check`, "PNP array: Q1 at" |
| res_dummy_vss_island | the right resistor dummy tied to its own metal1 island with a second vss label | `make net-check`, "on a net apart from the vss pin" |
| amp_pair_unit_swapped | the top row of the pair's quad drawn dummy B A dummy, centroids 34.05 um apart | `make layout-check`, "input pair: the gate centroids of the inp and inn sides lie" |
| amp_pair_dummy_removed | the dummy at the left end of the pair's top row left out, its metal still drawn | `make layout-check`, "input pair: no dummy at the left end of the row" |
| amp_load_dummy_removed | the dummy at the right end of the load row left out, its metal still drawn | `make layout-check`, "load: no dummy at the right end of the row" |
| amp_load_unit_swapped | the load row drawn dummy N P N P dummy, centroids 17.18 um apart | `make layout-check`, "load: the gate centroids of the input and output sides lie" |
| amp_guard_ring_side_removed | the bottom side of the amplifier's guard ring left out | `make layout-check`, "amplifier: guard ring is not closed" |
| amp_ntap_unjoined | the n-tap drawn without its mcon, so its li1 does not reach the vdd metal1 over it | `make net-check`, "is not joined to vdd in metal" |

Every layout fault was built in a copy of the project with `make layout`. Each but res_dummy_vss_island then passed signoff's drc and lvs there, with 0 errors in Magic's full rules at the build, so only the project's own checks catch them. LVS drops shorted dummies, treats a tap as a wire, and accepts a net that is joined through any path. LVS also catches res_dummy_vss_island, as an open vss port.

Each amplifier fault was built the same way, with 0 errors in Magic's full rules, and run through `signoff run signoff/bandgap.toml --only drc,lvs` and `signoff run signoff/bandgap.toml --only faults` there on 2026-12-25. All but amp_ntap_unjoined passed drc and lvs. LVS catches amp_ntap_unjoined, since the n-well with the bodies of its pfet devices becomes a net apart from vdd.

The swaps of res_r2_segments_swapped and pnp_q1_swapped are made in the layout scripts after the order and placement checks, since the same swaps in `design/res_array.tcl` or `design/pnp_array.tcl` stop the build at those checks.

The figures in the tables come from `make layout`, `make layout-check`, `make net-check`, `make dveb` and `signoff run signoff/bandgap.toml --only drc,lvs` run on 2026-12-25 with the sizes of that day, and the drawn ratio from `make test` run by `.ci/run` on 2026-12-25.
