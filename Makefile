# tessel-count: build the library views and sign them off
SHELL := /bin/bash
.ONESHELL:
# every command of a recipe must succeed, not only its last one
.SHELLFLAGS := -ec
.DELETE_ON_ERROR:
.SECONDEXPANSION:

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT ?= klayout
AUTORUN := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/pymacros/autorun.lym
# The kit's PCell library writes preprocessed modules under one fixed name in the temp folder and
# deletes them, so each generator run that loads it gets a temp folder of its own.
JOBS ?= $(shell nproc)

CELLS := dh_cntbit dh_hitlatch dh_pswitch
CML_CELLS := hlo_tff
DH_CELLS := $(CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C

TEMPLATE := build/template/template.yaml
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/tessel_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/tessel_%.lib)
CML_SCHEMATICS := $(CML_CELLS:%=build/schematic/%.spice)
CML_GDS := $(CML_CELLS:%=build/gds/%.gds)
CML_LEFS := $(CML_CELLS:%=build/lef/%.lef)
CML_EXTRACTED := $(CML_CELLS:%=build/extracted/%.spice)
# the kit's flip-flop that the toggle bench runs beside hlo_tff, extracted from the kit's layout
KIT_EXTRACTED := build/extracted/sg13g2_dfrbp_1.spice

.PHONY: all views template schematic gds lef extract lib symmetry outer-rails boundary headroom model header-study sizing-variants between bench-char compare-char pixel pixel-kit pixel-kit-place pytest signoff test pending clean

all: views signoff pending

# pixel_kit is here because the library's switch bench reads it
views: gds lef extract lib pixel-kit

template: $(TEMPLATE)
schematic: $(SCHEMATICS) $(CML_SCHEMATICS)
gds: $(GDS) $(CML_GDS)
lef: $(LEFS) $(CML_LEFS)
extract: $(EXTRACTED) $(CML_EXTRACTED) $(KIT_EXTRACTED)
lib: $(LIBS)

$(TEMPLATE): tessel/template.py
	$(PYTHON) -m tessel.template --out $@

build/schematic/%.spice: cells/$$*/$$*.spice.in cells/$$*/$$*.yaml tessel/schematic.py
	$(PYTHON) -m tessel.schematic cells/$* --out build/schematic

build/gds/%.gds: cells/$$*/$$*.rb cells/$$*/$$*.yaml cells/$$*/$$*.spice.in $(filter-out layout/cml.rb,$(wildcard layout/*.rb)) $(TEMPLATE)
	mkdir -p build/gds build/tmp
	TMPDIR=$$(mktemp -d -p $(CURDIR)/build/tmp) $(KLAYOUT) -b -rm $(AUTORUN) -r cells/$*/$*.rb -rd out=build/gds -rd template=$(TEMPLATE)
	test -s $@

# a CML block is drawn from its filled schematic, so the layout holds exactly the schematic's devices
$(CML_GDS): build/gds/%.gds: cells/$$*/$$*.rb cells/$$*/$$*.yaml build/schematic/$$*.spice layout/cml.rb layout/template.rb
	mkdir -p build/gds build/tmp
	TMPDIR=$$(mktemp -d -p $(CURDIR)/build/tmp) $(KLAYOUT) -b -rm $(AUTORUN) -r cells/$*/$*.rb -rd out=build/gds -rd schematic=build/schematic/$*.spice
	test -s $@

$(CML_LEFS): build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v tessel/lef.py
	$(PYTHON) -m tessel.lef --block --gds $< --cell $* --verilog cells/$*/$*.v --out $@

# the pair-symmetry deck on every CML block
symmetry: $(CML_GDS)
	status=0
	for cell in $(CML_CELLS); do
	  $(KLAYOUT) -b -r rules/pair_symmetry.drc -rd input=build/gds/$$cell.gds -rd cell=$$cell \
	    -rd report=build/gds/$$cell.symmetry.lyrdb || status=1
	done
	exit $$status

# the outer-rail ground deck on every double-height cell
outer-rails: $(DH_CELLS:%=build/gds/%.gds) $(TEMPLATE)
	status=0
	for cell in $(DH_CELLS); do
	  $(KLAYOUT) -b -r rules/outer_rail_ground.drc -rd input=build/gds/$$cell.gds -rd cell=$$cell \
	    -rd template=$(TEMPLATE) -rd report=build/gds/$$cell.outer_rails.lyrdb || status=1
	done
	exit $$status

build/lef/tessel_site.lef: $(TEMPLATE) tessel/lef.py
	$(PYTHON) -m tessel.lef --site --template $(TEMPLATE) --out $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v tessel/lef.py
	$(PYTHON) -m tessel.lef --gds $< --cell $* --verilog cells/$*/$*.v --out $@

# signoff extract writes the netlist that the characteriser and signoff simulate
build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice
	signoff extract signoff/tessel.toml $*
	test -s $@

$(KIT_EXTRACTED):
	signoff extract signoff/tessel.toml sg13g2_dfrbp_1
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

# hlo_tff's static boundary: the hold bench on the extracted cell at each WL/WR (a developer's step)
boundary:
	$(PYTHON) -m tessel.boundary --jobs $(JOBS)

# candidate sizings of hlo_tff (NAME:WR:D:RATIO, WR in um, D in uA per um of WR at typ), each built,
# extracted and judged; by default the width sweep at the chosen density and ratio, whose CSV and plot
# (toggle rate against WR beside the dfrbp_1 stage's rates of python3 -m tessel.toggle, 2026-12-23)
# are doc/hlo_design_width09.csv and doc/hlo_wr_sweep.png (a developer's step)
DESIGN_CANDIDATES ?= v04:4:16:0.9 v06:6:16:0.9 v08:8:16:0.9 v10:10:16:0.9 v11:11:16:0.9
.PHONY: design
design:
	$(PYTHON) -m tessel.design --work build/design/width09 $(DESIGN_CANDIDATES:%=--candidate %)
	cp build/design/width09/design.csv doc/hlo_design_width09.csv
	$(PYTHON) -m tessel.wr_plot --csv doc/hlo_design_width09.csv --kit-typ 3.233 --kit-slow 1.955 --out doc/hlo_wr_sweep.png

# operating points, stage gains and swing of the extracted hlo_tff at the slow corner
headroom: $(CML_EXTRACTED) $(CML_SCHEMATICS)
	$(PYTHON) -m tessel.headroom --corner slow_1p08V_125C

# the HLO delay model of the extracted hlo_tff beside the toggle bench's maximum rate, at both corners
model: $(CML_EXTRACTED) $(CML_SCHEMATICS)
	$(PYTHON) -m tessel.hlo_model --netlist build/extracted/hlo_tff.spice --schematic build/schematic/hlo_tff.spice \
	  $(CORNERS:%=--corner %) --folder build/hlo-model --jobs $(JOBS)

# the dh_pswitch header study: droop, off current, wake-up and area of each header kind and width
# (a developer's step, about an hour of CPU)
HEADER_JOBS ?= 3
header-study: build/extracted/pixel.spice build/pixel_kit/pixel_kit.spice $(TEMPLATE)
	$(PYTHON) -m tessel.header --jobs $(HEADER_JOBS)

build/extracted/pixel.spice: $$(PIXEL)
	signoff extract signoff/pixel.toml pixel
	test -s $@

# The sizing variants in tests/cases/sizing, each a patch of one cell's sizes that is no fault.
# Each is applied to a copy of the project and its build/ under build/sizing/, where the pixel is
# placed, routed and extracted again with the changed cell, and the standby bench must run through
# at every corner. The Liberty is kept (-o), as in the dh_pswitch polarity fault: the flow times
# nothing through SLEEP, and characterising every cell again would take most of the step's time.
# The corners are those of the pixel's locked limits, read by tessel/bench.py.
SIZING := $(wildcard tests/cases/sizing/*.patch)

sizing-variants: $$(PIXEL) $$(PIXEL_KIT) build/extracted/dh_pswitch.spice
	test -n "$(SIZING)"
	corners=$$($(PYTHON) -m tessel.bench corners signoff/pixel.limits.toml)
	for patch in $(SIZING); do
	  name=$$(basename $$patch .patch); copy=build/sizing/$$name
	  rm -rf $$copy; mkdir -p $$copy
	  tar -c --exclude=./build/sizing --exclude=./build/signoff --exclude=./build/char --exclude=./build/pixel/orfs \
	    --exclude=./.git . | tar -x -C $$copy
	  patch -s -p1 -d $$copy < $$patch
	  $(MAKE) --no-print-directory -C $$copy $(LIBS:%=-o %) pixel build/extracted/dh_pswitch.spice \
	    build/extracted/pixel.spice > $$copy.log 2>&1 || { tail -40 $$copy.log; exit 1; }
	  pids=""
	  for corner in $$corners; do
	    (cd $$copy && $(PYTHON) -m tessel.standby --netlist build/extracted/pixel.spice --corner $$corner \
	      --folder build/standby/$$corner > build/standby-$$corner.txt 2>&1) & pids="$$pids $$!"
	  done
	  status=0
	  for pid in $$pids; do wait $$pid || status=1; done
	  for corner in $$corners; do echo "$$name at $$corner:"; cat $$copy/build/standby-$$corner.txt; done
	  test $$status -eq 0
	done

# the pixel: placed and routed by ORFS beside the kit's cells, from a clean flow folder
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PIXEL_ORFS := build/pixel/orfs
PIXEL_RESULTS := $(PIXEL_ORFS)/results/ihp-sg13g2/pixel/base
PIXEL := $(addprefix build/pixel/,6_final.odb 6_final.gds 6_final.def 6_final.v pixel.lef pixel.spice)
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/pixel/config.mk \
  WORK_HOME=$(CURDIR)/$(PIXEL_ORFS) TESSEL_ROOT=$(CURDIR) NUM_CORES=$(JOBS)

pixel: $(PIXEL)

$(PIXEL) &: $(wildcard blocks/pixel/*) $(GDS) $(LEFS) $(LIBS) $(SCHEMATICS) tessel/netlist.py tessel/abstract.py
	rm -rf $(PIXEL_ORFS)
	mkdir -p build/pixel
	$(ORFS) finish > build/pixel/flow.log 2>&1 || { tail -40 build/pixel/flow.log; exit 1; }
	$(ORFS) generate_abstract >> build/pixel/flow.log 2>&1 || { tail -40 build/pixel/flow.log; exit 1; }
	sed -n '/^Log /,/^Total /p' build/pixel/flow.log
	cp $(PIXEL_RESULTS)/6_final.{odb,gds,def,v} $(PIXEL_RESULTS)/pixel.lef build/pixel/
	$(PYTHON) -m tessel.abstract build/pixel/pixel.lef --macro pixel --hide-pin VDD_SW
	$(PYTHON) -m tessel.netlist build/pixel/6_final.v --top pixel --ports "$(PIXEL_PORTS)" \
	  --supply-nets VDD=VDD_SW VDDG=VDDG VSS=VSS \
	  --inline $(SCHEMATICS) --subckts $(KIT_SPICE) --drop 'sg13g2_fill_*' --out build/pixel/pixel.spice

# the switched net VDD_SW feeds every row rail and is no port
PIXEL_PORTS := HIT SHUTTER SI SCK SHIFT SLEEP SLEEP_O SO VDDG VSS
PIXEL_KIT_PORTS := HIT SHUTTER SI SCK SHIFT SO VDD VSS

# pixel_kit: the pixel's function from the kit's cells, mapped by Yosys and written as SPICE
PIXEL_KIT := build/pixel_kit/pixel_kit.v build/pixel_kit/pixel_kit.spice

pixel-kit: $(PIXEL_KIT)

$(PIXEL_KIT) &: blocks/pixel_kit/pixel_kit.v blocks/pixel_kit/synth.tcl tessel/netlist.py
	mkdir -p build/pixel_kit
	yosys -q -l build/pixel_kit/synth.log -c blocks/pixel_kit/synth.tcl -- build/pixel_kit
	cat build/pixel_kit/stat.txt
	$(PYTHON) -m tessel.netlist build/pixel_kit/pixel_kit.v --top pixel_kit --ports "$(PIXEL_KIT_PORTS)" \
	  --subckts $(KIT_SPICE) --out build/pixel_kit/pixel_kit.spice

# pixel_kit placed by ORFS, for its area beside the pixel's (a developer's step)
PIXEL_KIT_ORFS := build/pixel_kit/orfs

pixel-kit-place: $(PIXEL_KIT) blocks/pixel_kit/config.mk blocks/pixel_kit/constraint.sdc blocks/pixel_kit/pre_floorplan.tcl
	rm -rf $(PIXEL_KIT_ORFS)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/blocks/pixel_kit/config.mk \
	  WORK_HOME=$(CURDIR)/$(PIXEL_KIT_ORFS) TESSEL_ROOT=$(CURDIR) NUM_CORES=$(JOBS) place \
	  > build/pixel_kit/flow.log 2>&1 || { tail -40 build/pixel_kit/flow.log; exit 1; }
	grep 'Design area' build/pixel_kit/flow.log | tail -1

# copy the rebuilt views over the committed ones (a developer's step; CI compares them)
commit-views: lef lib
	cp $(LEFS) $(CML_LEFS) lef/
	cp $(LIBS) lib/
	$(PYTHON) -m tessel.specify $(CELLS)

# the tests are spread over JOBS processes
pytest: schematic gds extract pixel
	$(PYTHON) -m pytest -q -n $(JOBS)

signoff: views pixel pixel-kit
	signoff run signoff/tessel.toml
	signoff run signoff/pixel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# every step runs, the pending list is printed last, and any failure fails the target
test:
	status=0
	step() { local name=$$1; shift; local t0=$$(date +%s); "$$@" || status=1; echo "step $$name: $$(( $$(date +%s) - t0 )) s"; }
	step views $(MAKE) --no-print-directory views
	step symmetry $(MAKE) --no-print-directory symmetry
	step outer-rails $(MAKE) --no-print-directory outer-rails
	step between $(MAKE) --no-print-directory between
	step pixel $(MAKE) --no-print-directory pixel pixel-kit
	step sizing $(MAKE) --no-print-directory sizing-variants
	step pytest $(MAKE) --no-print-directory pytest
	if [ $$status -eq 0 ]; then step signoff-tessel signoff run signoff/tessel.toml; fi
	if [ $$status -eq 0 ]; then step signoff-pixel signoff run signoff/pixel.toml; fi
	$(MAKE) --no-print-directory pending
	exit $$status

clean:
	rm -rf build
