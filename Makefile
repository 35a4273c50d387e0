# MBAR: build, run and test. See README.md.
#   make run    the whole circuit at typical: PCE, VCE, VOUT and power-good
#   make test   the measurements' tests, then the sign-off of every configuration
#   make layout      mbar_core's GDS from layout/core.tcl (Magic), build/layout/mbar_core.gds
#   make layout-png  docs/layout/mbar_core.png from that GDS (KLayout)
# Paths are relative to the project's root: a copy of the project builds in its own tree.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/mbar_core.gds
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all run test pytest signoff clean layout layout-png

all: layout

# Always rebuilt (about a second): a patch to layout/core.tcl need not be newer than the GDS.
# Magic keeps going after a Tcl error, so the GDS is removed first and must be there after.
layout:
	rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s $(CORE_GDS)

layout-png: layout
	$(KLAYOUT) -zz -r docs/layout/mbar_core_png.py -rd gds=$(CORE_GDS) -rd png=docs/layout/mbar_core.png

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
