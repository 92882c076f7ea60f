# FLATS build and verification

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build typ test unit signoff plots clean

all: build

include mk/dwa.mk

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

# DATASHEET CURVES
plots:
	$(PYTHON) tools/plot_curves.py doc/plots
