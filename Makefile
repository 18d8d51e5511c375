# Builds and checks for the mixer macro

IVERILOG ?= iverilog
OPENVAF ?= openvaf
PYTHON ?= python3
CONFIG = signoff/mixer.toml

COSIM_SOURCES = rtl/cal_sequencer_cosim.sv rtl/cal_sequencer.sv
IQ_COSIM_SOURCES = rtl/cal_sequencer_iq_cosim.sv rtl/cal_sequencer.sv
CELLS = $(wildcard cells/*.spice)

.PHONY: all setup rtl model probes unit signoff test convert images plots clean

all: rtl model probes

rtl: build/rtl/cal_sequencer.vvp build/rtl/cal_sequencer_iq.vvp

build/rtl/cal_sequencer.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_sequencer_cosim -o $@ $(COSIM_SOURCES)

build/rtl/cal_sequencer_iq.vvp: $(IQ_COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_sequencer_iq_cosim -o $@ $(IQ_COSIM_SOURCES)

model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# The probe lists are committed; this fails when one is stale.
PROBE_FILES = benches/vce_probes.inc benches/vce_probes_steps.inc benches/vce_probes_iq.inc

probes:
	mkdir -p build/probes
	$(PYTHON) -m measure.npn_probes $(CELLS) > build/probes/vce_probes.inc
	$(PYTHON) -m measure.npn_probes --phases steps $(CELLS) > build/probes/vce_probes_steps.inc
	$(PYTHON) -m measure.npn_probes --top mixer_iq $(CELLS) > build/probes/vce_probes_iq.inc
	for file in $(PROBE_FILES); do \
		cmp build/probes/$$(basename $$file) $$file || \
		{ echo "$$file is stale: cp build/probes/$$(basename $$file) $$file"; exit 1; }; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl model layout
	signoff run signoff/gilbert_core.toml
	signoff run signoff/lo_buffer_iq.toml
	signoff run $(CONFIG)

test: all unit signoff

# the sequencer at both widths through the stock OpenROAD flow into build/flow and build/flow_iq, outside sign-off
.PHONY: flow
flow:
	$(PYTHON) -m measure.flow build

# packages that the benches and tests use, where missing
setup:
	bash .ci/install

# the main bench at the typical corner: wake, calibration and a -30 dBm conversion
convert: setup rtl layout
	signoff sim $(CONFIG) wake --corner tt

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES = bias dac wake powerdown iq_phases lo_iq iq_bias
CROSSING_JOBS ?= 4

.PHONY: crossings
crossings: rtl layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/macro
	signoff sim crossings/core.toml core --corner $(CROSSING_CORNERS) \
		-j $(CROSSING_JOBS) --out build/crossings/core

# the pair's whole-circuit runs at slow and fast and its power-down run, outside CI for its CPU budget
.PHONY: pair_corners
pair_corners: rtl layout
	signoff sim sweeps/pair_corners.toml iq_wake --corner slow,fast --samples 0 -j 2 --out build/pair_corners/wake
	signoff sim sweeps/pair_corners.toml iq_powerdown --corner fast --samples 0 --out build/pair_corners/powerdown

# transistor two-tone runs of the macro's fixture at tt, two step limits, outside CI
.PHONY: two_tone
two_tone: rtl layout
	signoff sim sweeps/two_tone.toml two_tone_5ps two_tone_2p5ps --corner tt --samples 0 \
		--at tone_dbm=-25,-20 -j 4 --out build/sweeps/two_tone

# iq_core's mismatch samples rerun with the kit's mismatch on one device group at a time, outside CI
DECOMPOSITION_CORNER ?= tt
DECOMPOSITION_SAMPLES ?= 10
DECOMPOSITION_GROUPS ?= all
DECOMPOSITION_JOBS ?= 3

.PHONY: decomposition
decomposition: layout
	$(PYTHON) -m sweeps.decompose --corner $(DECOMPOSITION_CORNER) --samples $(DECOMPOSITION_SAMPLES) \
		--groups $(DECOMPOSITION_GROUPS) --jobs $(DECOMPOSITION_JOBS)

# drawn blocks, their extractions and the merged netlists that signoff simulates
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/layout/gilbert_core.gds build/layout/lo_buffer_iq.gds
	signoff extract -D merged_netlist= signoff/gilbert_core.toml gilbert_core
	$(PYTHON_EXE) layout/merge_fingers.py gilbert_core
	signoff extract -D merged_netlist= signoff/lo_buffer_iq.toml lo_buffer_iq
	$(PYTHON_EXE) layout/merge_fingers.py lo_buffer_iq

build/layout/gilbert_core.gds: layout/gilbert_core.py layout/kit_pcells.py
	$(PYTHON_EXE) layout/gilbert_core.py

build/layout/lo_buffer_iq.gds: layout/lo_buffer_iq.py layout/kit_pcells.py
	$(PYTHON_EXE) layout/lo_buffer_iq.py

# committed pictures of the drawn blocks, for the datasheet
images: build/layout/gilbert_core.gds build/layout/lo_buffer_iq.gds
	$(PYTHON_EXE) layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py lo_buffer_iq

# the datasheet's curves, from the last sign-off run of the macro
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
