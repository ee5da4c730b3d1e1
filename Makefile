# --------------------------------------------------------------------------------------------------
# Makefile: views, sign-off and tests of spotmatch
# --------------------------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CARGO       ?= cargo
PYTHON      ?= python3
SPOTMATCH   := target/release/spotmatch
ARRAYS      := $(wildcard arrays/*.toml)

.PHONY: all views arrays check-layout signoff-arrays test test-rust test-python pending clean

all: views signoff-arrays

# -- Build -----------------------------------------------------------------------------------------

# compiler
$(SPOTMATCH): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

# every view, no sign-off
views: arrays

# build/arrays is emptied first, so that no view of a removed or renamed spec stays behind
arrays: $(SPOTMATCH)
	rm -rf build/arrays
	$(SPOTMATCH) build $(ARRAYS) -o build/arrays

# -- Layout checks ---------------------------------------------------------------------------------

# reads build/arrays as it stands, so that a fault's copy is judged on what its own build made
check-layout:
	$(PYTHON) -m checks.layout build/arrays

# -- Sign-off --------------------------------------------------------------------------------------

# SIGNOFF OPEN passes only while every failing item is on signoff/pending
signoff-arrays: views
	signoff run signoff/arrays.toml | tee build/signoff-arrays.txt
	tail -n 1 build/signoff-arrays.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

# -- Tests -----------------------------------------------------------------------------------------

test-rust:
	$(CARGO) test --locked

test-python: views
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is open =="
	@cat signoff/pending

test: views check-layout test-rust test-python signoff-arrays pending

clean:
	rm -rf build target
