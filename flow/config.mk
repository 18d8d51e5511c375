# ORFS design configuration of the calibration sequencer

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/cal_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical view
export CORNERS = slow fast

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty limits fanout to 8, on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's own tracks miss the cells' grid, so we lay our own and ease
# the global router's layer adjustment.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
