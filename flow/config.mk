# sinc3 decimator on ihp-sg13g2, for the kit's stock ORFS flow (flow/run.sh)
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)../rtl/sinc3_decimator.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# both library corners in every timing step, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)corner_slack.tcl
