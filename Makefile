# MBAR: build, run and test. See README.md.
#   make run    the whole circuit at typical: PCE, VCE, VOUT and power-good
#   make test   the measurements' tests, then the sign-off of every configuration
#   make layout      mbar_core's GDS from layout/core.tcl (Magic), build/layout/mbar_core.gds
#   make layout-png  docs/layout/mbar_core.png from that GDS (KLayout)
#   make area        the drawn core's area and the other blocks' estimates (tools/area.py)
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

.PHONY: all run test pytest signoff clean layout layout-png extracted mismatch crossings \
  model-params area curves trim datasheet-plots gbias-mismatch stress-mismatch

all: layout extracted

# Always rebuilt (about a second): a patch to layout/core.tcl need not be newer than the GDS.
# Magic keeps going after a Tcl error, so the GDS is removed first and must be there after.
layout:
	rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s $(CORE_GDS)

# The core's extraction with each transistor's fingers merged back into one device
# (tools/merge_fingers.py): the netlist that signoff/mbar.toml simulates in every bench
# (its cell mbar_core, key extracted). signoff extract runs Magic's extraction and the
# match in seconds.
extracted: layout
	$(SIGNOFF) extract signoff/core.toml mbar_core
	$(PYTHON) tools/merge_fingers.py build/extracted/mbar_core.spice spice/mbar_core.spice \
	  build/extracted/mbar_core.merged.spice

layout-png: layout
	$(KLAYOUT) -zz -r docs/layout/mbar_core_png.py -rd gds=$(CORE_GDS) -rd png=docs/layout/mbar_core.png

# The drawn core's bounding box from its GDS, and for every other block an estimate from
# its devices (a stated packing factor; tools/area.py says how). Recorded in
# docs/notes/area.md.
area: layout
	$(PYTHON) tools/area.py

run:
	$(SIGNOFF) sim signoff/mbar.toml pce --corner tt
	$(SIGNOFF) sim signoff/mbar.toml whole --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration's sign-off, then the CPU its simulations took (a report, read from
# the run's logs by tools/cpu_sum.py; it gates nothing).
signoff: all
	@set -e; for c in $(RUNS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done
	-@$(PYTHON) tools/cpu_sum.py $(patsubst signoff/%.toml,build/signoff/%,$(RUNS))

test: pytest signoff

# Longer sweeps, outside CI; their results are recorded in docs/notes/ (failures too).
# mismatch: pce at typical over 10 fixed-seed samples (docs/notes/mismatch.md).
mismatch:
	@mkdir -p build/sweeps
	set -o pipefail; $(SIGNOFF) sim sweeps/mismatch.toml pce --corner tt --out build/sweeps/mismatch \
	  2>&1 | tee build/sweeps/mismatch.log

# gbias-mismatch: bench gb_dc (V_GB at VOUT = 1.2 and 0.74 V) over 30 fixed-seed mismatch
# samples at tt, slow and fast, the rows of sweeps/gbias.toml (docs/notes/mismatch.md).
# Each sample's figures are in its run.log under build/sweeps/gbias/spec/gb_dc/.
gbias-mismatch:
	@mkdir -p build/sweeps
	@set -o pipefail; $(SIGNOFF) sim sweeps/gbias.toml gb_dc --corner tt,slow,fast -j 3 \
	  --out build/sweeps/gbias 2>&1 | tee build/sweeps/gbias.log

# stress-mismatch: bench stress at 2.4 V over 30 fixed-seed mismatch samples at fast and
# at the crossing ff_wcs, the rows of sweeps/stress_mismatch.toml (docs/notes/mismatch.md).
# About a minute of ngspice a sample: start it in the background.
stress-mismatch:
	@mkdir -p build/sweeps
	@set -o pipefail; $(SIGNOFF) sim sweeps/stress_mismatch.toml stress --corner fast,ff_wcs \
	  -j 3 --out build/sweeps/stress_mismatch 2>&1 | tee build/sweeps/stress_mismatch.log

# crossings: each block's shortest bench where the specification's ranges cross
# (docs/notes/crossings.md). The RF benches (the whole circuit, stress, pce with the
# coupling ratio) run at all four corners of sweeps/crossings.toml; the DC benches
# (reference start, power-good thresholds, clamp set point) sweep VOUT themselves and use
# no amplitude, so they run at the two corners that cross process with the passives
# (slow_low and fast_low equal slow and fast for them). Every bench runs; the target
# fails at the end if any run did.
CROSS_RF_CORNERS := slow_low,fast_low,ss_bcs,ff_wcs
CROSS_DC_CORNERS := ss_bcs,ff_wcs
CROSS_RF := whole stress pce
CROSS_DC := ref_start pg clamp_set
crossings:
	@mkdir -p build/sweeps
	@set -o pipefail; fail=0; \
	for b in $(CROSS_DC); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$b --corner $(CROSS_DC_CORNERS) --samples 0 \
	    --out build/sweeps/crossings_$$b 2>&1 | tee build/sweeps/crossings_$$b.log || fail=1; done; \
	for b in $(CROSS_RF); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$b --corner $(CROSS_RF_CORNERS) --samples 0 \
	    --out build/sweeps/crossings_$$b 2>&1 | tee build/sweeps/crossings_$$b.log || fail=1; done; \
	exit $$fail

# curves: PCE and VCE against the coil's open-circuit amplitude, 1.0 to 2.4 V in steps of
# 0.2 V, at tt, slow and fast (bench curves of sweeps/curves.toml, one run a point, the
# three corners in parallel; docs/notes/curves.md). Each corner's table is copied to
# build/sweeps/curves/CORNER.csv; a corner whose bench failed still has its CSV, with the
# failed points marked, and the target fails at the end.
curves:
	@mkdir -p build/sweeps
	@set -o pipefail; fail=0; \
	$(SIGNOFF) sim sweeps/curves.toml curves --corner tt,slow,fast -j 3 \
	  --samples 0 --out build/sweeps/curves 2>&1 | tee build/sweeps/curves.log || fail=1; \
	for c in tt slow fast; do \
	  src=build/sweeps/curves/spec/curves/$$c/curves.csv; \
	  if [ -s $$src ]; then cp $$src build/sweeps/curves/$$c.csv; echo "wrote build/sweeps/curves/$$c.csv"; \
	  else echo "no table at $$c: $$src is missing"; fail=1; fi; done; \
	exit $$fail

# trim: bench pce (PCE, VCE at 1.2 V out, the coupling ratio k) at each trim code and
# corner of sweeps/trim.toml (docs/notes/trim.md): one code at a time, its three corners
# in parallel. Every code runs; the target fails at the end if any run did.
TRIM_CODES := 00 01 10 11
trim:
	@mkdir -p build/sweeps
	@set -o pipefail; fail=0; \
	for c in $(TRIM_CODES); do \
	  $(SIGNOFF) sim sweeps/trim.toml pce --corner tt_c$$c,slow_c$$c,fast_c$$c -j 3 --samples 0 \
	    --out build/sweeps/trim_c$$c 2>&1 | tee build/sweeps/trim_c$$c.log || fail=1; done; \
	exit $$fail

# model-params: the real-number model's parameters at tt, slow and fast, measured on the
# blocks by bench model (signoff/parts/model.toml), copied to model/params/, where the
# model's self-checking bench (tt) and the datasheet's curves read them. The files are
# generated: each names the bench and corner that wrote it. The same run judges the files
# it replaces (row model_shipped_pce), so each corner's file is copied even when a row
# missed, and the target fails at the end if the run or a copy did.
model-params: all
	@mkdir -p build/sweeps
	@set -o pipefail; fail=0; \
	$(SIGNOFF) sim signoff/mbar.toml model --corner tt,slow,fast --out build/sweeps/model \
	  2>&1 | tee build/sweeps/model.log || fail=1; \
	for c in tt slow fast; do \
	  cp build/sweeps/model/spec/model/$$c/params.txt model/params/$$c.txt || fail=1; done; \
	exit $$fail

# datasheet-plots: docs/datasheet/*.png, the datasheet's curves: the transistors' points of
# make curves (build/sweeps/curves) with the model's curves (model/params) over them, and
# the model against load (tools/datasheet_plots.py; matplotlib).
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py

clean:
	rm -rf build spec
