# MBAR: build, run and test. See README.md.
#   make run    the whole circuit at typical: PCE, VCE, VOUT and power-good
#   make test   the measurements' tests, then the sign-off of every configuration
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all run test pytest signoff clean

all:

run:
	$(SIGNOFF) sim signoff/mbar.toml pce --corner tt
	$(SIGNOFF) sim signoff/mbar.toml whole --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(RUNS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: pytest signoff

clean:
	rm -rf build spec
