CELLS := vimux_einv_1 vimux_mux2i_1
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vimux.toml

export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

VIMUX := $(PYTHON) -m vimux
SOURCES := $(wildcard vimux/*.py) rules/sg13g2.toml
TIME = @start=$$(date +%s); trap 'echo "time $@: $$(( $$(date +%s) - start )) s"' EXIT;

PLACED := $(CELLS:%=build/place/%.json)
ROUTED := $(CELLS:%=build/route/%.json)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all template rules place route draw layout abstract lef views placements extract capacity test signoff check clean
.DELETE_ON_ERROR:

all: layout abstract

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
extract: $(EXTRACTED)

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

# copy the built abstracts into the committed views
views: $(LEF)
	cp $(LEF) lef/

# keep the routed placements beside the schematics, so that a clean build starts from them
placements: $(PLACED)
	for cell in $(CELLS); do $(VIMUX) keep $$cell; done

# the router's capacity case, a transmission-gate 4:1 tree; not part of check, see signoff/pending
capacity:
	$(TIME) $(VIMUX) place tests/cases/tg_mux4_tree.toml --tries 4 --unproved

test:
	$(TIME) $(PYTHON) -m pytest -q tests

signoff:
	$(TIME) $(SIGNOFF) run $(CONFIG)

check: all
	@$(MAKE) --no-print-directory extract
	@$(MAKE) --no-print-directory test
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
