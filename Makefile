# ---------------------------------------------------------------------------
# Makefile : views, tests and sign-off of hydrant-mux
# ---------------------------------------------------------------------------

PYTHON   ?= python3
HYDRANT  := $(PYTHON) -m hydrant.cli
SIZING   := design/mux4.sizing.toml
LIMITS   := signoff/mux4.limits.toml
SOURCES  := $(wildcard hydrant/*.py hydrant/layout/*.py)
CELLS    := switch prim_nfet_01v8_lvt prim_nfet_01v8 prim_pfet_01v8_lvt prim_pfet_01v8

.PHONY: all lut study views gds test signoff characterise commit-views clean

all: lut study views gds

# ---------------------------------------------------------------------------
# lookup tables, one ngspice run per corner
# ---------------------------------------------------------------------------

lut: build/lut/.done

build/lut/.done: $(LIMITS) hydrant/lut.py hydrant/spice.py hydrant/corners.py
	$(HYDRANT) lut --limits $(LIMITS) --out build/lut
	touch $@

study: build/study/tables.rst

build/study/tables.rst: build/lut/.done $(SIZING) $(SOURCES)
	@mkdir -p $(@D)
	$(HYDRANT) study --sizing $(SIZING) --lut build/lut --limits $(LIMITS) --out $@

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

# Ron bench of the extracted switch at every corner, against the model
characterise: all
	signoff extract signoff/mux4.toml switch
	$(PYTHON) -m hydrant.characterise

# Copies the rebuilt views over the committed ones, for a change of sizing or generator.
commit-views: views study
	cp build/xschem/switch.sch build/xschem/switch.sym xschem/
	cp build/netlist/switch.spice netlist/
	cp build/study/tables.rst doc/study_tables.rst

clean:
	rm -rf build
