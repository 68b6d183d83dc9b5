MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)

PYTHON = $(or $(PYTHON_EXE),python3)

LIB = $(wildcard lib/antler/*.tcl)
DESIGN = design/bandgap.tcl design/pnp_array.tcl design/error_amp.tcl design/core.tcl

CORNERS := $(shell bin/antler corners)
CHAR = $(foreach corner,$(CORNERS),build/char/$(corner)/res.tcl)

# one job a core, so that the corners are characterised side by side
MAKEFLAGS += -j$(shell nproc)

LAYOUTS = pnp_array res_array error_amp bandgap

# the cells that the net check and the layout check know, each with its ground net and, where it
# has pfet devices, the net of its n-wells
CHECKED = pnp_array res_array error_amp bandgap
RAILS_error_amp = vss vdd
RAILS_bandgap = vss vdd_f
rails = $(or $(RAILS_$(1)),vss)

.PHONY: all characterise size predictions layout netlist test unit net-check layout-check dveb ratio amp wiring block tc-body signoff clean

all: characterise size layout netlist

characterise: $(CHAR)
	@test -n "$(CORNERS)" || { echo "no corners: 'bin/antler corners' failed"; exit 1; }

build/char/%/res.tcl: char/pnp.sp char/res.sp $(wildcard char/mos*.sp) $(DESIGN) signoff/bandgap.limits.toml $(LIB)
	bin/antler characterise $*

size: build/design/bandgap.sizes.tcl

build/design/bandgap.sizes.tcl: $(CHAR) $(DESIGN) design/bandgap.wiring.tcl design/bandgap.offset.tcl design/bandgap.block.tcl signoff/bandgap.limits.toml $(LIB)
	bin/antler size

predictions: characterise
	bin/antler predictions

layout: $(foreach cell,$(LAYOUTS),build/gds/$(cell).gds)

netlist: $(foreach cell,$(LAYOUTS),build/cells/$(cell).spice)

# a failed build leaves no layout behind, neither the last good one nor one written before it failed
.DELETE_ON_ERROR:

build/gds/%.gds: layout/%.tcl $(LIB)
	@mkdir -p build/log
	@rm -f $@ build/mag/$*.mag
	$(MAGIC) $< </dev/null >build/log/$*.magic.log 2>&1 || { tail -n 20 build/log/$*.magic.log; rm -f build/mag/$*.mag; exit 1; }
	@grep "$* layout:" build/log/$*.magic.log
	@test -s $@

build/cells/%.spice: cells/%.tcl $(LIB)
	tclsh $< $@

build/gds/pnp_array.gds build/cells/pnp_array.spice: design/pnp_array.tcl
build/gds/res_array.gds build/cells/res_array.spice: design/res_array.tcl design/bandgap.sizes.tcl
build/gds/error_amp.gds build/cells/error_amp.spice: design/error_amp.tcl design/bandgap.sizes.tcl lib/antler/amp.tcl
build/gds/bandgap.gds: build/gds/pnp_array.gds build/gds/res_array.gds build/gds/error_amp.gds
build/gds/bandgap.gds build/cells/bandgap.spice: design/core.tcl design/error_amp.tcl design/bandgap.sizes.tcl

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/bandgap.toml
	signoff extract -D bandgap_netlist= signoff/bandgap.toml $*

# the block as signoff simulates it: the rc extraction with its ground mesh joined into one node
build/extracted/bandgap.collapsed.spice: build/extracted/bandgap.spice $(LIB)
	bin/antler collapse $< $@

unit:
	tclsh tests/all.tcl

# a check on every checked layout, each checked even after one fails
each_layout = status=0; $(foreach cell,$(CHECKED),$(PYTHON) $(1) build/gds/$(cell).gds $(cell) $(call rails,$(cell)) || status=1;) exit $$status

net-check: layout
	@$(call each_layout,layout/net_check.py)

layout-check: layout
	@$(call each_layout,layout/layout_check.py)

dveb: build/extracted/pnp_array.spice
	bin/antler dveb build/extracted/pnp_array.spice

ratio: build/extracted/res_array.spice characterise
	bin/antler ratio build/extracted/res_array.spice

# the amplifier bench, one Make target a run so that its runs share the cores
AMP_NETLISTS = build/extracted/error_amp.spice build/extracted/res_array.spice build/extracted/pnp_array.spice
AMP_RUNS := $(shell bin/antler amp-runs)

amp: $(foreach run,$(AMP_RUNS),build/amp/$(run).tcl)
	@test -n "$(AMP_RUNS)" || { echo "no runs: 'bin/antler amp-runs' failed"; exit 1; }
	bin/antler amp $(AMP_NETLISTS)

build/amp/%.tcl: $(AMP_NETLISTS) benches/error_amp.sp design/error_amp.tcl design/bandgap.sizes.tcl signoff/bandgap.limits.toml $(LIB)
	@bin/antler amp-run $* $(AMP_NETLISTS)

# the emitter paths' wiring, read from the extracted block into build/design/bandgap.wiring.tcl
wiring: build/extracted/bandgap.spice
	bin/antler wiring build/extracted/bandgap.spice

# the block bench on the extracted block, one Make target a run
BLOCK_RUNS := $(shell bin/antler block-runs)

block: $(foreach run,$(BLOCK_RUNS),build/core/$(run).tcl)
	@test -n "$(BLOCK_RUNS)" || { echo "no runs: 'bin/antler block-runs' failed"; exit 1; }
	bin/antler block

tc-body: $(foreach corner,$(CORNERS),build/core/tc0_$(corner).tcl build/core/tc1_$(corner).tcl)
	bin/antler tc-body

build/core/%.tcl: build/extracted/bandgap.collapsed.spice build/extracted/bandgap.spice benches/core.sp $(DESIGN) design/bandgap.sizes.tcl signoff/bandgap.limits.toml $(LIB)
	@bin/antler block-run $* build/extracted/bandgap.collapsed.spice build/extracted/bandgap.spice

signoff: all build/extracted/bandgap.collapsed.spice
	signoff run signoff/bandgap.toml

# every step runs even after one fails, and the target fails if any did
test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory predictions || status=1; \
	$(MAKE) --no-print-directory net-check || status=1; \
	$(MAKE) --no-print-directory layout-check || status=1; \
	$(MAKE) --no-print-directory dveb || status=1; \
	$(MAKE) --no-print-directory ratio || status=1; \
	$(MAKE) --no-print-directory amp || status=1; \
	$(MAKE) --no-print-directory wiring || status=1; \
	$(MAKE) --no-print-directory tc-body || status=1; \
	$(MAKE) --no-print-directory block || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
