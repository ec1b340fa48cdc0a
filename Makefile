# ==============================================================================
# Makefile : aegle-size build, tests and sign-off
# ==============================================================================

SHELL   := bash
PYTHON3 ?= python3
KLAYOUT ?= klayout
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

export PDK_ROOT     ?= /opt/pdk
export PATH         := $(CURDIR)/$(VENV)/bin:$(PATH)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export TIMEFORMAT   := wall time %R s

DESIGN  ?= design/ota.toml
KNOBS   ?= $(dir $(DESIGN))$(basename $(notdir $(DESIGN))).knobs.json
VIEWS   ?= netlist
INPUTS  := build/design.toml
TABLES  := build/tables/index.json
GMLAW   := build/tables/gm_law.txt
ACCURACY := build/tables/accuracy.txt
MISMATCH := build/tables/mismatch.txt
WHOLE   := build/sizes.json
OTA     := build/netlist/ota.spice
SIZES   := build/netlist/ota_attenuator.json
NETLIST := build/netlist/ota_attenuator.spice
PARAMS  := build/netlist/ota_attenuator.param
BENCH   := build/netlist/ota.param
PCELLS  := build/gds/ota_attenuator_pcells.gds
GDS     := build/gds/ota_attenuator.gds
NOTES   := build/gds/ota_attenuator.plan.json
PICTURE := build/ota_attenuator.png

.PHONY: all setup tables mismatch search front sizes netlist layout signoff pytest test bench-full clean FORCE

# A recipe that fails takes its half-written target with it
.DELETE_ON_ERROR:

all: signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
setup: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Design inputs
# ------------------------------------------------------------------------------
# The copy changes only when the design's content does, so every built file
# follows DESIGN= and a design file older than the build still counts.
$(INPUTS): FORCE
	@test -f $(DESIGN) || { echo "make: no design file $(DESIGN)" >&2; exit 1; }
	@mkdir -p $(@D)
	@cmp -s $(DESIGN) $@ || { cp $(DESIGN) $@ && echo "design inputs from $(DESIGN)"; }

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
# Each deck loads the kit's corner library and OSDI files by path. PDK names
# another kit on this machine, so it is set to one that does not exist here to
# keep any run from leaning on it.
tables: $(TABLES) $(GMLAW) $(ACCURACY)

$(TABLES): $(VENV)/ready src/aegle_size/tables.py src/aegle_size/spice.py src/aegle_size/design.py \
           signoff/ota.limits.toml
	time env PDK=nokit $(PYTHON) -m aegle_size.tables $(@D)

$(GMLAW): $(TABLES) src/aegle_size/gmlaw.py signoff/ota.limits.toml
	$(PYTHON) -m aegle_size.gmlaw $(@D)

# Off-grid points of the tables against ngspice, misses listed in the file
$(ACCURACY): $(TABLES) src/aegle_size/accuracy.py
	time env PDK=nokit $(PYTHON) -m aegle_size.accuracy $(@D)

# The mismatch model against a Monte Carlo of the kit's own mismatch section
mismatch: $(MISMATCH)

$(MISMATCH): $(TABLES) src/aegle_size/mismatch.py
	time env PDK=nokit $(PYTHON) -m aegle_size.mismatch $(@D)

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# make search runs differential evolution over the knobs, outside CI, and
# writes them to $(KNOBS) for the design, to be committed. make sizes solves
# from that file; it fails when the file was searched for other inputs or
# when a rebuilt figure is worse than the recorded one, and writes the best
# sizing with every missed constraint marked otherwise.
SOLVER  := $(addprefix src/aegle_size/,solver.py predict.py sizing.py constraints.py report.py knobfile.py \
                                       circuit.py ota.py attenuator.py design.py equation.py tables.py \
                                       fullscale.py floorplan.py mismatch.py loaded.py)

search: $(VENV)/ready $(INPUTS) $(TABLES)
	time $(PYTHON) -m aegle_size.search build $(DESIGN)

front: $(VENV)/ready $(INPUTS) $(TABLES)
	time $(PYTHON) -m aegle_size.search build $(DESIGN) --front

sizes: $(WHOLE)

# A missing knob file is the solver's to report, after the design's own faults
$(WHOLE): $(VENV)/ready $(INPUTS) $(TABLES) $(wildcard $(KNOBS)) signoff/ota.limits.toml $(SOLVER)
	time $(PYTHON) -m aegle_size.solver build $(DESIGN) $(KNOBS)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
netlist: $(OTA) $(NETLIST)

$(OTA) $(NETLIST) $(SIZES) $(PARAMS) $(BENCH) &: $(WHOLE) src/aegle_size/ota.py src/aegle_size/attenuator.py
	time $(PYTHON) -m aegle_size.ota $(WHOLE) build/netlist $(DESIGN)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS) $(PICTURE)

$(PCELLS): $(SIZES) layout/pcells.py src/aegle_size/floorplan.py
	mkdir -p $(@D)
	time $(KLAYOUT) -zz -r layout/pcells.py -rd sizes=$(SIZES) -rd out=$@

$(GDS) $(NOTES) &: $(SIZES) $(PCELLS) src/aegle_size/floorplan.py src/aegle_size/layout.py
	time $(PYTHON) -m aegle_size.layout $(SIZES) $(PCELLS) $@

$(PICTURE): $(GDS) $(NOTES) layout/render.py
	time $(KLAYOUT) -zz -r layout/render.py -rd gds=$(GDS) -rd out=$@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest: $(TABLES) $(GMLAW) $(ACCURACY) $(MISMATCH) $(OTA) $(NETLIST) $(GDS)
	time $(PYTHON) -m pytest -q tests

signoff: $(OTA) $(NETLIST) $(PARAMS) $(BENCH) $(GDS)
	time signoff run signoff/ota.toml -D views=$(VIEWS)

test: pytest signoff

# The full forms of the whole-OTA testbenches, outside CI: finer sweeps at all
# eleven corners and 200 offset samples at tt, with pictures in build/bench_full/
bench-full: $(OTA) $(BENCH)
	time $(PYTHON) -m aegle_size.benchfull build/bench_full --form full

clean:
	rm -rf build
