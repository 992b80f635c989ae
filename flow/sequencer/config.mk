SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# Fillers go in before detailed routing, so that the routed DRC report covers them.
# Decap cells stay out of the list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_DIR)/fill.tcl

export OR_SEED = 1
