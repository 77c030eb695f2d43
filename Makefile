CELLS := daxlate_lshc_1 daxlate_lsh_1

PYTHON := .venv/bin/python
SETUP := .venv/setup.done
KIT := $(PDK_ROOT)/ihp-sg13g2
DECK := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
KLAYOUT := klayout/klayout.sh
ENGINE := build/engine/daxlate-place

# Each cell's z3 resource limit per check, a count and not a time. The
# contention-free shifter routes only in the full problem at its 28 sites,
# where its layouts took 506 to 981 million at seeds 1 and 7. Under the planted
# spacing fault it narrows to 26 sites, where seeds 7, 42 and 1234 give unknown
# within this limit (signoff/pending).
RLIMIT := 20000000
RLIMIT_daxlate_lsh_1 := 1000000000

# Band orders that the search takes from the relaxation and routes at a
# width that Metal1 alone cannot route, before it tries the full problem.
GUIDED := 4

# Seed 1 searches the width and proves one site less unsat. Every other seed
# solves at that width only, into a folder of its own, for the seed runs of DRC.
SEED := 1
SEEDS := 2 7 42 1234
ifeq ($(SEED),1)
OUT := build
WIDTH =
else
OUT := build/seed/$(SEED)
WIDTH = --sites $$(sed -n 's/^width_sites //p' build/place/$*.report) \
  --blocked-tracks $$(sed -n 's/^blocked_tracks \([0-9]*\) least$$/\1/p' build/place/$*.report)
endif

# Every goal but clean needs the kit.
ifneq ($(filter-out clean print-seeds,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(KIT)/libs.tech),)
$(error PDK_ROOT='$(PDK_ROOT)' holds no ihp-sg13g2 kit; install the IHP SG13G2 kit and set PDK_ROOT to the folder that holds it)
endif
endif

KLAYOUT_SCRIPTS := klayout/build_cell.py klayout/sg13_dev.py klayout/frame.json
ENGINE_SOURCES := $(wildcard engine/src/*.cpp engine/src/*.h) engine/CMakeLists.txt

.PHONY: all setup engine gds lefs place seeds print-seeds test engine-test pytest signoff clean update-lef
.SECONDARY:
.SECONDEXPANSION:

all: gds lefs

# An empty or unwritable HOME gets a fresh one inside build/, since ngspice,
# KLayout and pip all look there.
ifeq ($(shell [ -n "$$HOME" ] && [ -w "$$HOME" ] && echo writable),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

# Benches that signoff starts as python3 take the project's .venv.
export VIRTUAL_ENV := $(CURDIR)/.venv
export PATH := $(VIRTUAL_ENV)/bin:$(PATH)

# One compiler cache for this tree and every copy that signoff makes of it for
# a planted fault. The copies lie in other folders, so CCACHE_BASEDIR=/ turns
# CMake's absolute paths into relative ones, and the cache stays outside build/,
# which a copy may rebuild. That also makes the paths of system headers
# relative, which differ between folders of different depth, so system headers
# are left out of the cache's list of included files.
export CCACHE_DIR ?= $(CURDIR)/.ccache
export CCACHE_BASEDIR ?= /
export CCACHE_SLOPPINESS ?= system_headers

# ccache hashes the locale, and signoff builds its fault copies under another
# one than a shell gives, so the engine compiles under a fixed locale.
COMPILE_LOCALE := LANG=C LC_ALL=C LC_CTYPE=C LC_MESSAGES=C

# Set-up
# A fresh clone needs nothing run before `make`, which reaches this through the
# engine. .ci/run makes this target first.
setup: $(SETUP)

$(SETUP): setup.sh requirements.txt
	bash setup.sh
	@touch $@

# The cache is made again when it belongs to another folder. signoff builds
# each planted fault in a copy of the project, and a cache copied from here
# would compile the clean sources of this tree instead of the copy's.
engine: $(ENGINE)

$(ENGINE): $(ENGINE_SOURCES) $(SETUP)
	@if [ -f build/engine/CMakeCache.txt ] && \
	    ! grep -qx "CMAKE_CACHEFILE_DIR:INTERNAL=$(CURDIR)/build/engine" build/engine/CMakeCache.txt; then \
	  rm -rf build/engine; fi
	cmake -S engine -B build/engine -DCMAKE_CXX_COMPILER_LAUNCHER=ccache \
	  -DZ3_ROOT=$$($(PYTHON) -c 'import os, z3; print(os.path.dirname(z3.__file__))')
	rm -f build/engine/ccache-stats.txt
	$(COMPILE_LOCALE) CCACHE_STATSLOG=$(CURDIR)/build/engine/ccache-stats.txt cmake --build build/engine -j 4
	CCACHE_STATSLOG=$(CURDIR)/build/engine/ccache-stats.txt ccache --show-log-stats
	@touch $@

# Footprints, placement, GDS and LEF of each cell
build/footprints/%.json: cells/$$*/$$*.spice klayout/footprints.py klayout/sg13_dev.py | $(SETUP)
	@mkdir -p $(@D)
	$(KLAYOUT) -rd spice=$< -rd out=$@ -r klayout/footprints.py

build/place/%.json: cells/$$*/$$*.spice cells/$$*/$$*.floor build/footprints/%.json klayout/frame.json $(ENGINE)
	@mkdir -p $(@D)
	$(ENGINE) --spice cells/$*/$*.spice --floor cells/$*/$*.floor --rules $(DECK) \
	  --footprints build/footprints/$*.json --frame klayout/frame.json \
	  --seed 1 --rlimit $(or $(RLIMIT_$*),$(RLIMIT)) --guided $(or $(GUIDED_$*),$(GUIDED)) \
	  --out $@ --report build/place/$*.report

build/seed/$(SEED)/place/%.json: build/place/%.json
	@mkdir -p $(@D)
	$(ENGINE) --spice cells/$*/$*.spice --floor cells/$*/$*.floor --rules $(DECK) \
	  --footprints build/footprints/$*.json --frame klayout/frame.json \
	  --seed $(SEED) --rlimit $(or $(RLIMIT_$*),$(RLIMIT)) --guided $(or $(GUIDED_$*),$(GUIDED)) $(WIDTH) \
	  --out $@ --report $(@D)/$*.report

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
# CI sets CI_TIMES, and each part of the tests then records its own time.
TIMED = $(if $(CI_TIMES),bash .ci/timed $@)

test: all engine-test pytest signoff

engine-test: $(ENGINE)
	$(TIMED) ctest --test-dir build/engine --no-tests=error --output-on-failure -j 4

pytest: $(SETUP)
	$(TIMED) $(PYTHON) -m pytest -q tests

signoff: all
	$(TIMED) signoff run signoff/daxlate.toml

clean:
	rm -rf build
