CELLS := daxlate_lshc_1

PYTHON := .venv/bin/python
KIT := $(PDK_ROOT)/ihp-sg13g2
DECK := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
ENGINE := build/engine/daxlate-place
SEED := 1
RLIMIT := 20000000

KLAYOUT_SCRIPTS := klayout/build_cell.py klayout/sg13_dev.py klayout/frame.json
ENGINE_SOURCES := $(wildcard engine/src/*.cpp engine/src/*.h) engine/CMakeLists.txt

.PHONY: all engine gds lefs place test engine-test pytest signoff clean update-lef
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
	  --seed $(SEED) --rlimit $(RLIMIT) --out $@ --report build/place/$*.report

build/gds/%.gds: build/place/%.json $(KLAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	$(KLAYOUT) -rd place=$< -rd out=$@ -r klayout/build_cell.py

build/lef/%.lef: build/gds/%.gds klayout/write_lef.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd gds=$< -rd out=$@ -r klayout/write_lef.py

place: $(CELLS:%=build/place/%.json)
gds: $(CELLS:%=build/gds/%.gds)
lefs: $(CELLS:%=build/lef/%.lef)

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
