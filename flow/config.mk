# arrayramp_ctrl on ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = arrayramp_ctrl
export DESIGN_NICKNAME = arrayramp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/arrayramp_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Keep the pins on the north and south edges. On the east and west edges the
# ring's via stacks onto every row's rails crowd Metal3, and a clk pin there
# held up detailed routing for 19 passes.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Repair setup and hold at both Liberty corners. Without CORNERS the flow
# times and repairs the typical library alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty caps every cell at a fanout of 8, the tree buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, as the closing notes for this kit advise. A run
# with decap cells gave the same results from the platform's KLayout decks.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
