# ---------------------------------------------------------------------------
# Makefile : views, tests and sign-off of hydrant-mux
# ---------------------------------------------------------------------------

PYTHON      ?= python3
VENV        := build/venv
BASE_PYTHON := $(PYTHON)
SIZING      := design/mux4.sizing.toml
LIMITS      := signoff/mux4.limits.toml
SOURCES     := $(wildcard hydrant/*.py hydrant/layout/*.py)
BLOCKS      := switch booster dummy_booster timer driver channel mux4
CELLS       := $(BLOCKS) prim_nfet_01v8_lvt prim_nfet_01v8 prim_pfet_01v8_lvt prim_pfet_01v8

.PHONY: all lut study views gds pex test signoff characterise soa commit-views clean

all: lut study views gds pex

# ---------------------------------------------------------------------------
# Python, the caller's when it has every package, else a venv under build/
# ---------------------------------------------------------------------------

# The venv's bin leads PATH, so that the python3 of signoff's command benches
# is the same interpreter.
ifneq ($(shell $(PYTHON) -c 'import klayout.db, numpy, pytest' 2>/dev/null && echo found),found)
PYTHON      := $(VENV)/bin/python
PYTHON_ENV  := $(VENV)/.installed
export PATH := $(abspath $(VENV)/bin):$(PATH)
endif
HYDRANT     := $(PYTHON) -m hydrant.cli

$(VENV)/.installed: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet ".[test]"
	touch $@

# ---------------------------------------------------------------------------
# lookup tables, one ngspice run per corner
# ---------------------------------------------------------------------------

lut: build/lut/.done

build/lut/.done: $(LIMITS) hydrant/lut.py hydrant/raw.py hydrant/spice.py hydrant/corners.py | $(PYTHON_ENV)
	$(HYDRANT) lut --limits $(LIMITS) --out build/lut
	touch $@

study: build/study/tables.rst

build/study/tables.rst: build/lut/.done $(SIZING) $(SOURCES) | $(PYTHON_ENV)
	@mkdir -p $(@D)
	$(HYDRANT) study --sizing $(SIZING) --lut build/lut --limits $(LIMITS) --out $@

# ---------------------------------------------------------------------------
# schematics and netlists
# ---------------------------------------------------------------------------

XSCHEM_VIEWS := $(foreach cell,$(BLOCKS),build/xschem/$(cell).sch build/xschem/$(cell).sym)
BENCHES      := build/benches/ron.sp build/benches/pedestal.sp

views: $(XSCHEM_VIEWS) $(BLOCKS:%=build/netlist/%.spice) $(BENCHES)

$(XSCHEM_VIEWS) &: $(SIZING) $(SOURCES) | $(PYTHON_ENV)
	$(HYDRANT) schematic --sizing $(SIZING) --out build/xschem

# a cell's netlist also holds its subcells
build/netlist/channel.spice: $(XSCHEM_VIEWS)
build/netlist/mux4.spice: $(XSCHEM_VIEWS)

include mk/netlist.mk

# sign-off benches from their templates
$(BENCHES) &: hydrant/templates/ron_mux4.sp hydrant/templates/pedestal_mux4.sp hydrant/benches.py | $(PYTHON_ENV)
	$(HYDRANT) bench --out build/benches

# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------

gds: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) &: $(SIZING) $(SOURCES) | $(PYTHON_ENV)
	$(HYDRANT) layout --sizing $(SIZING) --out build/gds

# ---------------------------------------------------------------------------
# sign-off netlist of mux4
# ---------------------------------------------------------------------------

# Magic's netlist with wiring resistance, then vss joined into one node. The
# empty pex keeps signoff extract on Magic rather than on the netlist it feeds.
pex: build/pex/mux4.spice

build/pex/mux4.spice: $(CELLS:%=build/gds/%.gds) build/netlist/mux4.spice hydrant/pex.py signoff/mux4.toml | $(PYTHON_ENV)
	signoff extract signoff/mux4.toml -D pex= --out build/pex/log --to build/pex/magic mux4
	$(PYTHON) -m hydrant.pex --netlist build/pex/magic/mux4.spice --out $@

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q -rP --durations=12

signoff: all
	signoff run signoff/mux4.toml

# Ron bench of the extracted switch at every corner, against the model
characterise: all
	signoff extract signoff/mux4.toml switch
	$(PYTHON) -m hydrant.characterise

# safe-operating-area check of the extracted mux4 at every corner
soa: all
	signoff extract signoff/mux4.toml mux4
	$(PYTHON) -m hydrant.soa --all-corners --netlist build/extracted/mux4.spice --runs build/soa

# Copies the rebuilt views over the committed ones, for a change of sizing or generator.
commit-views: views study
	cp $(XSCHEM_VIEWS) xschem/
	cp $(BLOCKS:%=build/netlist/%.spice) netlist/
	cp build/study/tables.rst doc/study_tables.rst
	cp $(BENCHES) benches/

clean:
	rm -rf build
