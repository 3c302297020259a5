# tessel-count: build the library views and sign them off
SHELL := /bin/bash
.ONESHELL:
.DELETE_ON_ERROR:
.SECONDEXPANSION:

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT ?= klayout
AUTORUN := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/pymacros/autorun.lym
JOBS ?= $(shell nproc)

CELLS := dh_cntbit dh_hitlatch
CORNERS := typ_1p20V_25C slow_1p08V_125C

TEMPLATE := build/template/template.yaml
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/tessel_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/tessel_%.lib)

.PHONY: all views template schematic gds lef extract lib between bench-char compare-char pytest signoff test pending clean

all: views signoff pending

views: gds lef extract lib

template: $(TEMPLATE)
schematic: $(SCHEMATICS)
gds: $(GDS)
lef: $(LEFS)
extract: $(EXTRACTED)
lib: $(LIBS)

$(TEMPLATE): tessel/template.py
	$(PYTHON) -m tessel.template --out $@

build/schematic/%.spice: cells/$$*/$$*.spice.in cells/$$*/$$*.yaml tessel/schematic.py
	$(PYTHON) -m tessel.schematic cells/$* --out build/schematic

build/gds/%.gds: cells/$$*/$$*.rb cells/$$*/$$*.yaml cells/$$*/$$*.spice.in $(wildcard layout/*.rb) $(TEMPLATE)
	mkdir -p build/gds
	$(KLAYOUT) -b -rm $(AUTORUN) -r cells/$*/$*.rb -rd out=build/gds -rd template=$(TEMPLATE)
	test -s $@

build/lef/tessel_site.lef: $(TEMPLATE) tessel/lef.py
	$(PYTHON) -m tessel.lef --site --template $(TEMPLATE) --out $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v tessel/lef.py
	$(PYTHON) -m tessel.lef --gds $< --cell $* --verilog cells/$*/$*.v --out $@

# signoff extract writes the netlist that the characteriser and signoff simulate
build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice
	signoff extract signoff/tessel.toml $*
	test -s $@

CHARACTERISE := $(PYTHON) -m tessel.characterise $(CELLS:%=--cell %) --netlist 'build/extracted/{cell}.spice' \
  --lef 'build/lef/{cell}.lef' --gds 'build/gds/{cell}.gds' --jobs $(JOBS)

$(LIBS) &: $(EXTRACTED) $(LEFS) $(wildcard tessel/characterise/*.py) $(wildcard cells/*/*_char.py)
	rm -rf build/char
	$(CHARACTERISE) --out build/lib --work build/char

# setup, hold, recovery and removal between the grid points, against signoff/pending
between: $(LIBS)
	rm -rf build/between
	$(PYTHON) -m tessel.characterise.between $(CELLS:%=--cell %) --jobs $(JOBS)

# a benchmark: ngspice runs and their CPU seconds by cell and corner, from a clean characterisation
bench-char: $(EXTRACTED) $(LEFS)
	rm -rf build/bench-char
	time $(CHARACTERISE) --out build/bench-char/lib --work build/bench-char

# the seeded search against the earlier full-range bisection at one grid point of each kind
compare-char: $(LIBS)
	rm -rf build/compare
	$(PYTHON) -m tessel.characterise.compare --jobs $(JOBS) \
	  --point dh_cntbit:SI:SCK:setup_rising:rise_constraint:2:1 --point dh_cntbit:SCK:rise_constraint:1 \
	  --point dh_hitlatch:CLR:HIT:recovery_rising:fall_constraint:2:1 --point dh_hitlatch:HIT:rise_constraint:1

# copy the rebuilt views over the committed ones (a developer's step; CI compares them)
commit-views: lef lib
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	$(PYTHON) -m tessel.specify $(CELLS)

pytest: schematic gds
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/tessel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step runs, the pending list is printed last, and any failure fails the target
test:
	status=0
	step() { local name=$$1; shift; local t0=$$(date +%s); "$$@" || status=1; echo "step $$name: $$(( $$(date +%s) - t0 )) s"; }
	step views $(MAKE) --no-print-directory views
	step between $(MAKE) --no-print-directory between
	step pytest $(MAKE) --no-print-directory pytest
	if [ $$status -eq 0 ]; then step signoff-tessel signoff run signoff/tessel.toml; fi
	$(MAKE) --no-print-directory pending
	exit $$status

clean:
	rm -rf build
