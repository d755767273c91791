# caplux column slice

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
# the kit's layout scripts need the klayout module, which $(PYTHON_EXE) has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FRAME_LOG := build/signoff/caplux.sim.frame/spec/frame/tt/run.log

include sim/Makefile.inc
include sim/sequencer.mk
include sim/datasheet.mk

.PHONY: all generated gds figures model-figures calibration-files package-check test sim check crossings clean

all: $(COSIM_VVP) generated gds

# Every drawn cell, from layout/ (one file a cell), which takes each device's size from cells/*.spice.
# It runs every time (under a second), so a patched netlist is always drawn as it stands.
gds:
	$(KLAYOUT_PYTHON) -m layout build/gds

# Pictures of the drawn slice for the documents, from the GDS (which is never committed).
figures: gds
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds doc/figures

# The model against the transistors and the calibrated error per pixel, from the model bench's
# first mismatch sample at each corner in the last `make check` (build/signoff/caplux).
MODEL_RUNS := $(foreach corner,tt ss_cold ff_hot,build/signoff/caplux/spec/model/$(corner)_sample_1)
model-figures: $(VENV)/bin/python
	@for run in $(MODEL_RUNS); do test -f $$run/agreement.csv || { echo "no model bench run in $$run; run make check first" >&2; exit 1; }; done
	$(VENV)/bin/python scripts/plot_model.py doc/figures $(MODEL_RUNS)

# The column top and the benches' shared parts are written by scripts; the committed copies
# must equal what the scripts write now.
generated:
	@mkdir -p build/generated/rig
	$(PYTHON) scripts/make_column.py build/generated
	$(PYTHON) scripts/make_rig.py build/generated/rig
	$(PYTHON) scripts/make_row_crosstalk.py build/generated/rig
	diff -u cells/column.spice build/generated/column.spice
	diff -u cells/array.spice build/generated/array.spice
	diff -u cells/shifter_bank.spice build/generated/shifter_bank.spice
	diff -u benches/rig/column.inc build/generated/rig/column.inc
	diff -u benches/rig/sequencer.inc build/generated/rig/sequencer.inc
	diff -u benches/rig/cal_slots.inc build/generated/rig/cal_slots.inc
	diff -u benches/rig/dark_slots.inc build/generated/rig/dark_slots.inc
	diff -u benches/rig/array.inc build/generated/rig/array.inc
	diff -u benches/rig/array_slots.inc build/generated/rig/array_slots.inc
	diff -u benches/rig/row_crosstalk_slots.inc build/generated/rig/row_crosstalk_slots.inc

test:
	$(PYTHON) -m unittest tests.test_measure tests.test_rig tests.test_calibration tests.test_characterise tests.test_model tests.test_model_bench tests.test_sequencer_flow tests.test_package
	$(KLAYOUT_PYTHON) -m unittest tests.test_layout

# The shipped calibration files (doc/calibration/), from the same model bench runs.
calibration-files:
	@for run in $(MODEL_RUNS); do test -f $$run/transistors_calibrated_measurements.csv || { echo "no model bench run in $$run; run make check first" >&2; exit 1; }; done
	$(PYTHON) scripts/calibration_files.py doc/calibration $(MODEL_RUNS)

# caplux_cal installed with pip into a throwaway venv, then run on the shipped tt measurements,
# on their first frame alone in the one-frame form, and on a copy whose frame count is wrong,
# which must be refused with nothing written. Its build backend is the project's own
# (scripts/wheel_backend.py), so nothing is fetched.
PACKAGE := build/package
SHIPPED := doc/calibration/measurements_tt.csv
package-check:
	rm -rf $(PACKAGE)
	$(PYTHON) -m venv --without-pip $(PACKAGE)/venv
	$(PYTHON) -m pip --python $(PACKAGE)/venv/bin/python install --quiet --no-index .
	cd $(PACKAGE) && venv/bin/caplux-cal --help >/dev/null
	cd $(PACKAGE) && venv/bin/caplux-cal extract $(CURDIR)/$(SHIPPED) parameters_tt.csv
	diff <(grep -v '^#' $(PACKAGE)/parameters_tt.csv) <(grep -v '^#' doc/calibration/parameters_tt.csv)
	grep -v -e '^#' -e '^frames,' -e '^read_noise,' $(SHIPPED) | awk -F, 'NR == 1 || $$2 == 0' | cut -d, -f1,3- > $(PACKAGE)/one_frame.csv
	cd $(PACKAGE) && venv/bin/caplux-cal extract one_frame.csv parameters_one_frame.csv
	sed 's/^frames,\([0-9]*\)$$/frames,\10/' $(SHIPPED) > $(PACKAGE)/garbled.csv
	cd $(PACKAGE) && ! venv/bin/caplux-cal extract garbled.csv refused.csv && test ! -e refused.csv

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib

sim: all $(VENV)/bin/python
	signoff sim signoff/caplux.toml frame --corner tt
	$(VENV)/bin/python scripts/plot_frame.py $(FRAME_LOG) build/transfer_tt.png "caplux frame, tt, extracted layout"

# The crossings of the specification's ranges, once, outside CI (sim/crossings.toml is not in
# signoff/). The table lands in build/signoff/crossings/spec/table.md; doc/crossings.md keeps it.
crossings: all
	signoff run sim/crossings.toml --only spec -v

# Every configuration is signed off; SIGNOFF OPEN (exit 0) leaves the open items in signoff/pending.
check: all test package-check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
