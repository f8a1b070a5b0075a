# lulvga_sequencer through the stock ORFS flow on ihp-sg13g2
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = lulvga_sequencer
export DESIGN_NICKNAME = lulvga_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lulvga_sequencer.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners are repaired, not the platform's typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# Pins go on the top and bottom edges only. On the left and right edges, every Metal1 rail meets the
# ring through a via stack, and a pin wire threading between the stacks held the detailed router
# on one spacing violation for 20 iterations (six minutes).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The Liberty fanout limit of 8 holds on the clock tree too, so the leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the mean clock arrival, which exists only once the tree is built. The
# stock repair after CTS is skipped and post_cts.tcl reads the SDC again and repairs instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export LULVGA_SDC = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# The fill is placed after detailed routing, where decap cells are not clean on this platform,
# so it uses filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
