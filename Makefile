# Dinrex regulating rectifier

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/rectifier.toml

.PHONY: setup test layout vectors signoff check regulate power pfm crossings logic-flow plots model-records clean

# Set up the Python environment
setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest numpy
	touch $@

# Unit tests of the project's own code
test: setup
	$(VENV)/bin/python -m pytest -v tests

# Core blocks as GDS
layout:
	$(PYTHON_EXE) layout/draw_core.py

# RTL vectors for the pfm_logic bench
vectors:
	$(PYTHON_EXE) scripts/pfm_vectors.py

# Every configuration through signoff
signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The test command: unit tests, then signoff
check: test signoff

# Main job: whole circuit at the typical corner, 100 uA
regulate: setup layout
	$(SIM) regulate --corner tt

# Current of each block at tt, 1.45 and 1.3 V, outside CI
power: setup layout
	$(SIM) power --corner tt
	$(SIM) power --corner tt --at amp=1.3

# PFM stepping on the whole circuit, outside CI
pfm: setup layout
	$(SIM) pfm_down pfm_step --corner tt,ss_0c_rf1v3

# Each block's shortest bench at the corner crossings, outside CI
CROSSINGS := ss_70c_rf1v3,ff_0c_rf1v3,ss_0c_rc_low_rf1v3,ff_70c_rc_high_rf1v6
crossings: setup layout
	signoff sim signoff/crossings/crossings.toml comparator_block gate_driver_block \
	  delay_latch_block power_switch_block window switch_off trim ota pfm_logic --corner $(CROSSINGS)

# PFM selector through the stock OpenROAD flow, timed at slow and fast
logic-flow:
	$(PYTHON_EXE) scripts/logic_flow.py

# Datasheet plots from fresh runs at tt, or PLOTS_FLAGS=--reuse to redraw build/plots
plots: setup layout
	$(VENV)/bin/pip install --no-cache-dir --quiet matplotlib
	$(VENV)/bin/python doc/plots/make_plots.py $(PLOTS_FLAGS)

# Trim error over temperature from the loop model, outside CI
model-records: setup layout
	$(PYTHON) scripts/model_records.py

clean:
	rm -rf build
