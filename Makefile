# Builds and checks for the mixer macro

IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/mixer.toml

COSIM_SOURCES = rtl/cal_sequencer_cosim.sv rtl/cal_sequencer.sv
CELLS = $(wildcard cells/*.spice)

.PHONY: all rtl probes unit signoff test convert clean

all: rtl probes

rtl: build/rtl/cal_sequencer.vvp

build/rtl/cal_sequencer.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_sequencer_cosim -o $@ $(COSIM_SOURCES)

# The probe list is committed; this fails when it is stale.
probes:
	mkdir -p build
	$(PYTHON) -m measure.npn_probes $(CELLS) > build/vce_probes.inc.new
	cmp build/vce_probes.inc.new benches/vce_probes.inc || \
		{ echo "benches/vce_probes.inc is stale: cp build/vce_probes.inc.new benches/vce_probes.inc"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: all unit signoff

# one bench at the typical corner, while designing
convert: rtl
	signoff sim $(CONFIG) convert --corner tt

clean:
	rm -rf build
