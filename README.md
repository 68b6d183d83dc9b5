# antler-bias

antler-bias sizes a SKY130 bandgap reference and the mirror tree that hands its current to other blocks, draws both in Magic, and proves them on the laid-out, extracted blocks. The sizing tool, `antler`, is a Tcl 8.6 package in `lib/antler/` with the entry `bin/antler`. The design is described in `doc/`, its review table is `doc/design_review.rst`, and the specification is `signoff/bandgap.limits.toml`.

The block built so far is the bandgap core, `bandgap`, with its PNP array `pnp_array`, its resistor array `res_array` and its error amplifier `error_amp` as sub-cells, and with the pass device, the start-up circuit and the supply filter drawn in the block itself. The tool characterises the kit's PNP, res_xhigh_po and MOS devices at the seven locked corners, sizes the core's resistors from the bandgap equations and the amplifier's input pair from the offset budget, as `doc/sizing.md` describes. `doc/bandgap.md` describes the block and its bench, `doc/layout.md` the layouts and `doc/error_amp.md` the amplifier and its bench. The mirror tree and the buffer follow in later stages, and every item not built yet stands in `signoff/pending`.

## Commands

| Command | Does |
|---|---|
| `make` | characterises and sizes, draws the layouts into `build/gds/` and types out the netlists into `build/cells/` |
| `make characterise` | runs the PNP, resistor and MOS sweeps at every locked corner, and the MOS pairs' Monte Carlo at tt, into `build/char/`, one corner a job |
| `make size` | solves the core's resistors and the amplifier's input pair into `build/design/bandgap.sizes.tcl` and writes `build/report/sizing.md` |
| `make predictions` | compares the fits with the card and the committed sizes with ngspice runs of the core, into `build/report/predictions.md` |
| `make test` | builds, runs the unit tests, the predictions, the net check, the layout check, the delta VEB bench on the extracted PNP array, the ratio bench on the extracted resistor array, the amplifier bench, the wiring check, the tc-body run, the block bench, and `signoff run signoff/bandgap.toml`, and fails when any of them fails |
| `make net-check` | checks on every built layout that each p-tap reaches the vss pin and each n-tap the vdd pin in drawn metal, that no other label of those nets stands apart from it, and that no pin lies under metal of another net |
| `make layout-check` | checks every built layout for its dummies, guard rings, matching and emitter paths, read from the GDS by devices and connectivity, as `doc/layout.md` describes |
| `make ratio` | measures R2a, R2b and R1 on the extracted resistor array and compares them with the sizing, into `build/report/ratio_res_array.md` |
| `make amp` | runs the amplifier bench on the extracted amplifier and arrays, one Make target a run, and judges it into `build/report/error_amp.md` |
| `make wiring` | reads the wiring of the two emitter paths from the extracted block into `build/design/bandgap.wiring.tcl` and holds them within 5 ohm of each other, into `build/report/wiring.md` |
| `make block` | runs the block bench on the extracted block, one Make target a run: working point, supply filter, start-up, both resistor models over temperature and the tool's figures against the block, into `build/report/bandgap.md` |
| `make tc-body` | judges the block bench's temperature sweeps with the card's res_xhigh_po body coefficient at every corner against 40 ppm/C, with its hand check, into `build/report/tc_body.md` |

`design/bandgap.sizes.tcl` is generated. Later steps read it rather than the built copy, and `signoff run` fails while the two differ, so a change that moves the sizes is committed with the new file copied from `build/design/`. The sizing also reads three generated files that later steps measure: the emitter paths' wiring `design/bandgap.wiring.tcl` from `make wiring`, the amplifier's offset over temperature `design/bandgap.offset.tcl` from `make amp`, and the block's box tc less the equations' `design/bandgap.block.tcl` from `make block`. Each is held to its built copy the same way. `make test` runs every part even after one has failed. The unit tests end with a line `N passed, N failed`.

## Sign-off

The project's sign-off is `signoff run signoff/bandgap.toml`, a tool the project needs and does not build. Only SIGNOFF PASS, the last line of that run, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which `.ci/run` prints at the end of every run.

## Tools

| Tool | Used for | How `.ci/run` gets it |
|---|---|---|
| signoff | DRC, LVS, extraction and the specification | must be on the PATH, since no registry has it |
| Magic | layout and the build's DRC count, with the kit's magicrc | must be on the PATH, since Debian 13 has no magic package |
| netgen | LVS inside signoff | `netgen` on the PATH, or else Debian package netgen-lvs, whose own `netgen` folder `.ci/run` puts on the PATH. Debian's package named netgen is a mesh generator and is never installed |
| ngspice | characterisation and benches | the one on the PATH, or else Debian package ngspice |
| KLayout | the kit's DRC deck inside signoff | Debian package klayout |
| KLayout's Python module | the net check `layout/net_check.py`, the layout check `layout/layout_check.py` and their test layouts | `$PYTHON_EXE` or `python3` where either imports `klayout.db`, or else the PyPI package klayout in a venv under `build/venv` |
| tclsh 8.6 | the tool and its tests | Debian package tcl8.6 |
| tcllib | math::linearalgebra for the fits | Debian package tcllib |

Debian 13's netgen-lvs is netgen 1.5.133. In a run of `.ci/run` with it alone on the PATH, signoff's lvs and pex stopped with "netgen gave no verdict", so sign-off needs a newer netgen on the PATH, such as the 1.5.321 it was run with here. The decks and the figures in `doc/` were run with ngspice 45. Debian 13's package is ngspice 44.2, so a machine without ngspice 45 on the PATH runs an older simulator, and `.ci/run` prints the version it found. The sky130A kit must be under `$PDK_ROOT`, and only the kit's processes there are used. `.ci/run` fails with a message that names any tool it cannot get, and the run needs nothing from HOME.
