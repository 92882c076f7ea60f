# FLATS build and verification

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build typ test unit signoff plots clean layout crossings

all: build

include mk/dwa.mk
include mk/layout.mk

build: dwa-cosim

# WHOLE MODULATOR AT TT
typ: build
	$(SIGNOFF) sim signoff/flats.toml dc --corner tt

# PROJECT TESTS, THEN SIGN-OFF
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# CROSSINGS OF THE RANGES
# once, outside CI: fast and hot at low supply, and passives against transistors
crossings: build
	$(SIGNOFF) run crossings/flats_crossings.toml --out build/crossings

# DATASHEET CURVES
plots:
	$(PYTHON) tools/plot_curves.py doc/plots
