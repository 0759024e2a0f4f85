# tune_sar on ihp-sg13g2 through the stock ORFS flow
FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME   = tune_sar
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/tune_sar.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/tune_sar.sdc

export CORE_UTILIZATION = 30

# Repair at both corners, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS   = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Fillers without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_PROJECT)/flow/fill.tcl

# One thread: the run is small, and more threads cost CPU time without saving much
export NUM_CORES = 1
