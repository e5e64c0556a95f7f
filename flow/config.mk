SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# the run script writes the constraints with the stage's measured pin loads
export SDC_FILE ?= $(SEQUENCER_SDC)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both Liberty corners, with room for the 5 % derate of the timing run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
