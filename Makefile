CELLS := daxlate_lshc_1 daxlate_lsh_1

PYTHON := .venv/bin/python
KIT := $(PDK_ROOT)/ihp-sg13g2
DECK := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
ENGINE := build/engine/daxlate-place

# Each cell's z3 resource limit per check, a count and not a time. The
# contention-free shifter used up to about 35 million at the fixed seeds
# (build/place and build/seed reports).
RLIMIT := 20000000
RLIMIT_daxlate_lsh_1 := 200000000

# Seed 1 searches the width and proves one site less unsat. Every other seed
# solves at that width only, into a folder of its own, for the seed runs of DRC.
SEED := 1
SEEDS := 2 7 42 1234
ifeq ($(SEED),1)
OUT := build
WIDTH =
else
OUT := build/seed/$(SEED)
WIDTH = --sites $$(sed -n 's/^width_sites //p' build/place/$*.report)
endif

KLAYOUT_SCRIPTS := klayout/build_cell.py klayout/sg13_dev.py klayout/frame.json
ENGINE_SOURCES := $(wildcard engine/src/*.cpp engine/src/*.h) engine/CMakeLists.txt

.PHONY: all engine gds lefs place seeds print-seeds test engine-test pytest signoff clean update-lef
.SECONDARY:
.SECONDEXPANSION:

all: gds lefs

# The cache is made again when it belongs to another folder. signoff builds
# each planted fault in a copy of the project, and a cache copied from here
# would compile the clean sources of this tree instead of the copy's.
engine: $(ENGINE)

$(ENGINE): $(ENGINE_SOURCES)
	@if [ -f build/engine/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_CACHEFILE_DIR:INTERNAL=$(CURDIR)/build/engine" build/engine/CMakeCache.txt; then \
	  rm -rf build/engine; fi
	cmake -S engine -B build/engine -DZ3_ROOT=$$($(PYTHON) -c 'import os, z3; print(os.path.dirname(z3.__file__))')
	cmake --build build/engine -j 4
	@touch $@

# Footprints, placement, GDS and LEF of each cell
build/footprints/%.json: cells/$$*/$$*.spice klayout/footprints.py klayout/sg13_dev.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd spice=$< -rd out=$@ -r klayout/footprints.py

build/place/%.json: cells/$$*/$$*.spice cells/$$*/$$*.floor build/footprints/%.json klayout/frame.json $(ENGINE)
	@mkdir -p $(@D)
	$(ENGINE) --spice cells/$*/$*.spice --floor cells/$*/$*.floor --rules $(DECK) \
	  --footprints build/footprints/$*.json --frame klayout/frame.json \
	  --seed 1 --rlimit $(or $(RLIMIT_$*),$(RLIMIT)) --out $@ --report build/place/$*.report

build/seed/$(SEED)/place/%.json: build/place/%.json
	@mkdir -p $(@D)
	$(ENGINE) --spice cells/$*/$*.spice --floor cells/$*/$*.floor --rules $(DECK) \
	  --footprints build/footprints/$*.json --frame klayout/frame.json \
	  --seed $(SEED) --rlimit $(or $(RLIMIT_$*),$(RLIMIT)) $(WIDTH) --out $@ --report $(@D)/$*.report

$(OUT)/gds/%.gds: $(OUT)/place/%.json $(KLAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	$(KLAYOUT) -rd place=$< -rd out=$@ -r klayout/build_cell.py

build/lef/%.lef: build/gds/%.gds klayout/write_lef.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd gds=$< -rd out=$@ -r klayout/write_lef.py

place: $(CELLS:%=$(OUT)/place/%.json)
gds: $(CELLS:%=$(OUT)/gds/%.gds)
lefs: $(CELLS:%=build/lef/%.lef)

# the central cells at the other fixed seeds, each in build/seed/N/gds
seeds: gds
	for seed in $(SEEDS); do $(MAKE) --no-print-directory gds SEED=$$seed || exit 1; done

print-seeds:
	@echo $(SEEDS)

# The committed LEF is renewed by hand after a layout change; signoff's
# rebuilt check holds it equal to build/lef.
update-lef: lefs
	cp $(CELLS:%=build/lef/%.lef) lef/

# Tests
test: all engine-test pytest signoff

engine-test: $(ENGINE)
	ctest --test-dir build/engine --no-tests=error --output-on-failure -j 4

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/daxlate.toml

clean:
	rm -rf build
