# ---------------------------------------------------------------------------
# Makefile : views, tests and sign-off of hydrant-mux
# ---------------------------------------------------------------------------

PYTHON   ?= python3
HYDRANT  := $(PYTHON) -m hydrant.cli
SIZING   := design/mux4.sizing.toml
SOURCES  := $(wildcard hydrant/*.py hydrant/layout/*.py)
CELLS    := switch prim_nfet_01v8_lvt prim_nfet_01v8 prim_pfet_01v8_lvt prim_pfet_01v8

.PHONY: all views gds test signoff commit-views clean

all: views gds

# ---------------------------------------------------------------------------
# schematics and netlists
# ---------------------------------------------------------------------------

views: build/xschem/switch.sch build/netlist/switch.spice

build/xschem/switch.sch build/xschem/switch.sym &: $(SIZING) $(SOURCES)
	$(HYDRANT) schematic --sizing $(SIZING) --out build/xschem

include mk/netlist.mk

# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------

gds: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) &: $(SIZING) $(SOURCES)
	$(HYDRANT) layout --sizing $(SIZING) --out build/gds

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q -rP

signoff: all
	signoff run signoff/mux4.toml

# Copies the rebuilt views over the committed ones, for a change of sizing or generator.
commit-views: views
	cp build/xschem/switch.sch build/xschem/switch.sym xschem/
	cp build/netlist/switch.spice netlist/

clean:
	rm -rf build
