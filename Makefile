# spotmatch: `make` builds every view and signs the arrays off; `make test` runs every test and sign-off.
# Inputs: arrays/*.toml, src/, benches/, signoff/. Outputs: build/ (never committed).

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CARGO ?= cargo
SPOTMATCH := target/release/spotmatch
ARRAYS := $(wildcard arrays/*.toml)
PYTHON ?= python3

.PHONY: all views arrays signoff-arrays test test-rust test-python pending clean

all: views signoff-arrays

$(SPOTMATCH): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked

# Every view, no sign-off (a fault's build: design review R4, R5). build/arrays is emptied first, so that no
# array of a removed or renamed spec stays behind (design review R7).
views: arrays

arrays: $(SPOTMATCH)
	rm -rf build/arrays
	$(SPOTMATCH) build $(ARRAYS) -o build/arrays

# The verdict is the last line; SIGNOFF OPEN passes only while every failing item is on signoff/pending.
signoff-arrays: views
	signoff run signoff/arrays.toml | tee build/signoff-arrays.txt
	tail -n 1 build/signoff-arrays.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '

test-rust:
	$(CARGO) test --locked

test-python:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: what is open =="
	@cat signoff/pending

test: test-rust test-python signoff-arrays pending

clean:
	rm -rf build target
