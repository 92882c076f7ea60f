# FLATS build and verification

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
# one thread a process, so that benches and tests keep within their cores
export OPENBLAS_NUM_THREADS := 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build typ test unit signoff plots clean layout crossings

all: build

include mk/dwa.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

build: dwa-cosim model-build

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
# the clock phases at tt, int1's extracted settling at SETTLE_CORNER, and the model's spectrum, SNDR
# sweep and DC transfer from the long records at CORNER (make model and make model-records first)
SETTLE_CORNER ?= tt
plots:
	$(PYTHON) tools/plot_curves.py doc/plots --transistors --settle-corner $(SETTLE_CORNER) \
	  --records build/model/records/$(CORNER) --corner $(CORNER)
