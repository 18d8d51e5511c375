# Builds and checks for the mixer macro

IVERILOG ?= iverilog
OPENVAF ?= openvaf
PYTHON ?= python3
CONFIG = signoff/mixer.toml

COSIM_SOURCES = rtl/cal_sequencer_cosim.sv rtl/cal_sequencer.sv
CELLS = $(wildcard cells/*.spice)

.PHONY: all setup rtl model probes unit signoff test convert images plots clean

all: rtl model probes

rtl: build/rtl/cal_sequencer.vvp

build/rtl/cal_sequencer.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_sequencer_cosim -o $@ $(COSIM_SOURCES)

model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# The probe list is committed; this fails when it is stale.
probes:
	mkdir -p build
	$(PYTHON) -m measure.npn_probes $(CELLS) > build/vce_probes.inc.new
	cmp build/vce_probes.inc.new benches/vce_probes.inc || \
		{ echo "benches/vce_probes.inc is stale: cp build/vce_probes.inc.new benches/vce_probes.inc"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	signoff run signoff/gilbert_core.toml
	signoff run $(CONFIG)

test: all unit signoff

# the sequencer through the stock OpenROAD flow into build/flow, outside sign-off
.PHONY: flow
flow:
	$(PYTHON) -m measure.flow build

# packages that the benches and tests use, where missing
setup:
	bash .ci/install

# one bench at the typical corner, while designing
convert: setup rtl layout
	signoff sim $(CONFIG) convert --corner tt

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES = bias dac wake powerdown
CROSSING_JOBS ?= 4

.PHONY: crossings
crossings: rtl layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/macro
	signoff sim crossings/core.toml core --corner $(CROSSING_CORNERS) \
		-j $(CROSSING_JOBS) --out build/crossings/core

# drawn core, its extraction and the merged netlist that signoff simulates
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/layout/gilbert_core.gds
	signoff extract -D merged_netlist= signoff/gilbert_core.toml gilbert_core
	$(PYTHON_EXE) layout/merge_fingers.py

build/layout/gilbert_core.gds: layout/gilbert_core.py
	$(PYTHON_EXE) layout/gilbert_core.py

# committed picture of the drawn core, for the datasheet
images: build/layout/gilbert_core.gds
	$(PYTHON_EXE) layout/plot_core.py

# the datasheet's curves, from the last sign-off run of the macro
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
