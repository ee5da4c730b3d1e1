# --------------------------------------------------------------------------------------------------
# Makefile: views, sign-off and tests of spotmatch
# --------------------------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CARGO       ?= cargo
SPOTMATCH   := target/release/spotmatch
ARRAYS      := $(wildcard arrays/*.toml)
VREF_CELLS  := $(patsubst arrays/%.toml,%,$(wildcard arrays/vref_*.toml))
ANALYSIS    ?= analysis
VENV        := $(CURDIR)/build/venv

# The venv's python by its full path, exported, so that the make that signoff's fault copies run finds it too
PYTHON      ?= $(VENV)/bin/python
export PYTHON

.PHONY: all views arrays netlist top picture schematic venv check-layout analysis analysis-check analysis-schematic specs
.PHONY: capacitance capacitance-check block-capacitance block-capacitance-check settling signoff-arrays signoff-vref crossings array
.PHONY: test test-rust test-python test-array pending clean

all: views signoff-arrays signoff-vref

# -- Build -----------------------------------------------------------------------------------------

# compiler
$(SPOTMATCH): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

# every view, no sign-off
views: arrays netlist top

# build/arrays is emptied first, so that no view of a removed or renamed spec stays behind
arrays: $(SPOTMATCH)
	rm -rf build/arrays
	$(SPOTMATCH) build $(ARRAYS) -o build/arrays

# the reference's netlist from its schematic; -x gives the top its .subckt header
netlist: xschem/vref.sch xschem/vref.sym xschem/xschemrc
	rm -rf build/netlist
	mkdir -p build/netlist
	xschem -q -x -n -s --rcfile xschem/xschemrc -o build/netlist --tcl 'set top_is_subckt 1' xschem/vref.sch
	test -s build/netlist/vref.spice

# the block: the arrays of the map placed and routed; after arrays, which empties build/arrays
top: arrays venv
	rm -f build/gds/vref.gds
	$(PYTHON) layout/vref_top.py layout/vref_map.toml build/arrays build/gds/vref.gds

# the floorplan's picture in the docs
picture: top
	$(PYTHON) layout/vref_picture.py build/gds/vref.gds doc/vref_floorplan.png

# the schematic, typed out of analysis/sizing.toml
schematic: venv
	$(PYTHON) xschem/vref_sch.py

# -- Layout checks ---------------------------------------------------------------------------------

# reads build/arrays as it stands, so that a fault's copy is judged on what its own build made
check-layout: venv
	$(PYTHON) -m checks.layout build/arrays

# -- Hand analysis ---------------------------------------------------------------------------------

# numpy, sympy and spicelib live in a venv of the project's own
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# built only where PYTHON is this checkout's venv, not where a caller gave its own python
venv: $(filter $(VENV)/bin/python,$(PYTHON))

# sweeps, fits, sizing and budgets; writes sizing.toml and report.md into $(ANALYSIS)
analysis: $(VENV)/bin/python $(SPOTMATCH)
	SPOTMATCH=$(CURDIR)/$(SPOTMATCH) $(VENV)/bin/python -m analysis build/analysis $(ANALYSIS)

# the same run into build, for the test that holds the committed sizing to it
analysis-check: $(VENV)/bin/python $(SPOTMATCH)
	mkdir -p build/analysis/out
	SPOTMATCH=$(CURDIR)/$(SPOTMATCH) $(VENV)/bin/python -m analysis build/analysis build/analysis/out

# the analysis's figures against the schematic, the table of doc/vref_schematic.md
analysis-schematic: netlist venv
	$(PYTHON) -m analysis.schematic build/schematic

# each slow node after the supply ramp, at ss, -20 C, the table of doc/vref_schematic.md
settling: netlist venv
	$(PYTHON) -m analysis.settling build/settling

# the reference's array specs, typed out of analysis/sizing.toml
specs: venv
	$(PYTHON) -m analysis.specs arrays

# -- Extracted capacitance -------------------------------------------------------------------------

# per-net capacitance of the reference's arrays, from signoff's extraction, into build for the test that
# holds the committed table to it
capacitance-check: views venv
	signoff extract signoff/arrays.toml $(VREF_CELLS) --out build/extract/log --to build/extract
	$(PYTHON) -m analysis.capacitance build/extract arrays build/arrays build/extract/capacitance.toml

# the same table for the settling table of the analysis
capacitance: capacitance-check
	cp build/extract/capacitance.toml analysis/capacitance.toml

# per-node capacitance of the whole block, from signoff's extraction of build/gds/vref.gds, into build for
# the test that holds the committed table to it
block-capacitance-check: views venv
	signoff extract signoff/vref.toml vref --out build/extract-block/log --to build/extract-block
	$(PYTHON) -m analysis.block build/extract-block/vref.spice analysis/capacitance.toml layout/vref_map.toml \
	    build/extract-block/block.toml

# the same table for the route's section of the analysis
block-capacitance: block-capacitance-check
	cp build/extract-block/block.toml analysis/block.toml

# -- Sign-off --------------------------------------------------------------------------------------

# SIGNOFF OPEN passes only while every failing item is on signoff/pending
signoff-arrays: views venv
	signoff run signoff/arrays.toml | tee build/signoff-arrays.txt
	tail -n 1 build/signoff-arrays.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

signoff-vref: views venv
	signoff run signoff/vref.toml | tee build/signoff-vref.txt
	tail -n 1 build/signoff-vref.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

# -- One's own array ------------------------------------------------------------------------------

# make array SPEC=my_pair.toml builds into build/own/my_pair, away from build/arrays, which make empties
OWN := build/own/$(basename $(notdir $(SPEC)))

array: $(SPOTMATCH) venv
	@test -n "$(SPEC)" || { echo "make array: no spec; make array SPEC=my_pair.toml" >&2; exit 2; }
	rm -rf $(OWN)
	$(SPOTMATCH) build $(SPEC) -o $(OWN)
	$(PYTHON) -m checks.layout $(OWN)
	$(PYTHON) benches/own_array.py $(SPEC) $(OWN)
	signoff run $(OWN)/signoff.toml | tee $(OWN)/signoff.txt
	tail -n 1 $(OWN)/signoff.txt | grep -Eq '^SIGNOFF PASS '

# -- Crossings -------------------------------------------------------------------------------------

# shortest benches at the crossings
crossings: views
	signoff run signoff/crossings.toml | tee build/signoff-crossings.txt
	tail -n 1 build/signoff-crossings.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

# -- Tests -----------------------------------------------------------------------------------------

test-rust:
	$(CARGO) test --locked

test-python: views venv analysis-check capacitance-check block-capacitance-check
	$(PYTHON) -m pytest -q tests

# the README's spec, which no file of arrays/ holds
test-array:
	$(MAKE) --no-print-directory array SPEC=tests/cases/specs/pair3.toml

pending:
	@echo "== signoff/pending: what is open =="
	@cat signoff/pending

test: views check-layout test-rust test-python test-array signoff-arrays signoff-vref pending

clean:
	rm -rf build target
