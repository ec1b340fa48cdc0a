# ==============================================================================
# Makefile : aegle-size build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
export PYTHONPATH := $(CURDIR)/src
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DESIGN  := design/ota.toml
NETLIST := build/netlist/ota_attenuator.spice
GDS     := build/gds/ota_attenuator.gds

.PHONY: all netlist layout signoff test clean

all: netlist layout signoff

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
netlist: $(NETLIST)

$(NETLIST): src/aegle_size/attenuator.py src/aegle_size/design.py $(DESIGN)
	$(PYTHON) -m aegle_size.attenuator build/netlist $(DESIGN)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): $(NETLIST) layout/pcells.py layout/render.py src/aegle_size/layout.py
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/pcells.py -rd sizes=build/netlist/ota_attenuator.json \
	    -rd out=build/gds/ota_attenuator_pcells.gds
	$(PYTHON) -m aegle_size.layout build/netlist/ota_attenuator.json \
	    build/gds/ota_attenuator_pcells.gds $(GDS)
	$(KLAYOUT) -zz -r layout/render.py -rd gds=$(GDS) -rd out=build/ota_attenuator.png

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: netlist layout
	signoff run signoff/ota.toml

test: netlist layout
	$(PYTHON) -m pytest -q tests; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 5 ]
	signoff run signoff/ota.toml

clean:
	rm -rf build
