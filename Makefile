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

DESIGN  := design/ota.toml
SIZES   := build/netlist/ota_attenuator.json
NETLIST := build/netlist/ota_attenuator.spice
PCELLS  := build/gds/ota_attenuator_pcells.gds
GDS     := build/gds/ota_attenuator.gds

.PHONY: all setup netlist layout signoff pytest test clean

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
# Netlist
# ------------------------------------------------------------------------------
netlist: $(NETLIST)

$(NETLIST) $(SIZES) &: $(VENV)/ready src/aegle_size/attenuator.py src/aegle_size/design.py $(DESIGN)
	time $(PYTHON) -m aegle_size.attenuator build/netlist $(DESIGN)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): $(SIZES) layout/pcells.py layout/render.py src/aegle_size/floorplan.py src/aegle_size/layout.py
	mkdir -p build/gds
	time { $(KLAYOUT) -zz -r layout/pcells.py -rd sizes=$(SIZES) -rd out=$(PCELLS) && \
	  $(PYTHON) -m aegle_size.layout $(SIZES) $(PCELLS) $(GDS) && \
	  $(KLAYOUT) -zz -r layout/render.py -rd gds=$(GDS) -rd out=build/ota_attenuator.png; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
pytest: $(NETLIST) $(GDS)
	time { $(PYTHON) -m pytest -q tests; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ]; }

signoff: $(NETLIST) $(GDS)
	time signoff run signoff/ota.toml

test: pytest signoff

clean:
	rm -rf build
