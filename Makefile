CELLS := vimux_einv_1 vimux_mux2i_1 vimux_mux2_4 vimux_mux4_2
CORNERS := typ_1p20V_25C slow_1p08V_125C
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vimux.toml

export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

VIMUX := $(PYTHON) -m vimux
# the layout steps do not read the views that follow extraction
VIEW_SOURCES := vimux/characterise.py vimux/clash.py vimux/liberty.py vimux/logic.py vimux/schematic.py vimux/verilog.py
SOURCES := $(filter-out $(VIEW_SOURCES),$(wildcard vimux/*.py)) rules/sg13g2.toml
TIME = @start=$$(date +%s); trap 'echo "time $@: $$(( $$(date +%s) - start )) s"' EXIT;

PLACED := $(CELLS:%=build/place/%.json)
ROUTED := $(CELLS:%=build/route/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# the kit cells that the drive and tristate_leak benches hold the vimux cells against
REFERENCES := sg13g2_inv_1 sg13g2_einvn_2
REFERENCE_NETLISTS := $(REFERENCES:%=build/extracted/%.spice)
FRAGMENTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/lib/$(corner)/%.lib))
LIBS := $(CORNERS:%=build/lib/vimux_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := vimux/characterise.py vimux/logic.py vimux/kit.py vimux/cells.py vimux/topology.py signoff/vimux.limits.toml
BLOCK := build/block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_SOURCES := $(wildcard flow/block/*)
# ngspice runs at once, one thread each
JOBS ?= $(shell nproc)

.PHONY: all template rules place route draw layout abstract lef views placements again block extract characterise model capacity test signoff check clean
.DELETE_ON_ERROR:

# each cell's layout runs in one process of its own, so the cells are laid out side by side
all:
	@$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target layout abstract
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory characterise
	@$(MAKE) --no-print-directory model

template:
	$(VIMUX) template

# the committed table must equal a fresh one from the kit deck
rules:
	@mkdir -p build/rules
	$(PYTHON) scripts/rules_from_kit.py -o build/rules/sg13g2.toml
	cmp build/rules/sg13g2.toml rules/sg13g2.toml

place: $(PLACED)
route: $(ROUTED)
draw layout: $(GDS)
abstract lef: $(LEF)
extract: $(EXTRACTED) $(REFERENCE_NETLISTS)
characterise: $(LIBS)
model: $(VERILOG)

build/place/%.json: $(SOURCES) $(wildcard cells/*.place.json)
	$(TIME) $(VIMUX) place $*

build/route/%.json: build/place/%.json
	$(TIME) $(VIMUX) route $*

build/gds/%.gds: build/route/%.json
	$(TIME) $(VIMUX) draw $*

build/lef/%.lef: build/gds/%.gds
	$(VIMUX) abstract $*

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	$(SIGNOFF) extract $(CONFIG) $*

# the kit's own layout, extracted as signoff's benches take it
build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract $(CONFIG) sg13g2_$*

# one Liberty fragment for each cell and corner, so that a changed cell is characterised alone
define corner_rules
build/lib/$(1)/%.lib: build/extracted/%.spice build/lef/%.lef $$(CHARACTERISER)
	$$(TIME) $$(VIMUX) characterise $$* --corner $(1) --jobs $$(JOBS)

build/lib/vimux_$(1).lib: $$(CELLS:%=build/lib/$(1)/%.lib) vimux/liberty.py
	$$(VIMUX) merge $(1) $$(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# the delays come from the committed typical Liberty, so that verilog/ rebuilds exactly
build/verilog/%.v: lib/vimux_typ_1p20V_25C.lib vimux/verilog.py vimux/cells.py
	$(VIMUX) model $*

# copy the built views into the committed ones; the Verilog follows the copied Liberty
views: $(LEF) $(LIBS)
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	@$(MAKE) --no-print-directory model
	cp $(VERILOG) verilog/

# one cell made again after a change to it alone (the buffer fault's build): placed, routed, drawn,
# abstracted and extracted, characterised at the typical corner, and merged with the other cells'
# fragments as they stand
again:
	@test -n "$(CELL)" || { echo "again: name the cell, as in make again CELL=vimux_mux2_4"; exit 1; }
	rm -f build/place/$(CELL).json
	$(MAKE) --no-print-directory build/lef/$(CELL).lef build/lib/typ_1p20V_25C/$(CELL).lib
	$(VIMUX) merge typ_1p20V_25C $(CELLS)

# keep the routed placements beside the schematics, so that a clean build starts from them
placements: $(PLACED)
	for cell in $(CELLS); do $(VIMUX) keep $$cell; done

# the router's capacity cases, each through the choice among negotiated trees: the 9-site placement of
# vimux_mux2i_1 beside its select inverter, the narrowed first stage of vimux_mux4_2, and the narrowed
# transmission-gate 4:1 tree and vimux_mux4_2's first placement, each sketched first with every net's
# clash state; not part of check, see signoff/pending
FIRST_STAGE := MP_S0~+MN_S0~ |2| MP_A0+MN_A0 MP_A1~+MN_A1~ |2| MP_A3+MN_A3 MP_A2~+MN_A2~ |2|
TREE := MP_Y~+MN_Y~ MP_S1+MN_S1 |2| MP_B1+MN_B1 MP_B0~+MN_B0~ |1.5| MP_A2+MN_A2 MP_A3~+MN_A3~ |1.5| MP_A1+MN_A1 MP_A0~+MN_A0~ |1.5| MP_S0+MN_S0
MUX4_FIRST := MP_S0~+MN_S0~ |1.5| MP_A0+MN_A0 MP_A1~+MN_A1~ |1.5| MP_A3+MN_A3 MP_A2~+MN_A2~ |1.5| MP_B1+MN_B1 MP_B0~+MN_B0~ |2| MP_S1~+MN_S1~ MP_XB+MN_XB | MP_X_0+MN_X_0 MP_X_1~+MN_X_1~
capacity:
	$(TIME) $(VIMUX) try vimux_mux2i_1 "MP_Y~+MN_Y~ |2| MP_T1+MN_T1 MP_T0~+MN_T0~ |1| MP_S+MN_S"
	$(TIME) $(VIMUX) try tests/cases/tg_select_runs_narrow.toml "$(FIRST_STAGE)"
	$(TIME) $(VIMUX) sketch tests/cases/tg_mux4_tree_narrow.toml "$(TREE)"
	$(TIME) $(VIMUX) try tests/cases/tg_mux4_tree_narrow.toml "$(TREE)"
	$(TIME) $(VIMUX) sketch vimux_mux4_2 "$(MUX4_FIRST)"
	$(TIME) $(VIMUX) try vimux_mux4_2 "$(MUX4_FIRST)"

# the routed block: OpenROAD-flow-scripts from flow/block/config.mk, in a work folder of its own,
# with the committed LEF and Liberty and the built GDS
block: $(BLOCK)/6_final.odb

$(BLOCK)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(wildcard lef/*.lef) $(wildcard lib/*.lib)
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)/work
	$(TIME) cd $(BLOCK)/work && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(MAKE) --no-print-directory \
		-f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk VIMUX_ROOT=$(CURDIR) \
		NUM_CORES=$(JOBS) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	cp $(BLOCK)/work/results/ihp-sg13g2/vimux_block/base/6_final.gds $(BLOCK)/6_final.gds
	cp $(BLOCK)/work/results/ihp-sg13g2/vimux_block/base/6_final.odb $(BLOCK)/6_final.odb

# the test files are spread over JOBS workers, each file on one, so its module fixtures are made once
test:
	$(TIME) $(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

# signoff prints the time of each check, the planted faults among them
signoff:
	@echo "signoff: the sign-off row of the CI budget is 600 s for the whole run, faults included"
	$(TIME) $(SIGNOFF) run $(CONFIG)

check: all
	@$(MAKE) --no-print-directory block
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
