# Start-up search on ihp-sg13g2 in the stock ORFS flow, run by flow/run_flow.py from its run folder

SEARCH_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SEARCH_FLOW)/../rtl/cal_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEARCH_FLOW)/constraint.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the hook reads the SDC under this name.
export SEARCH_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# corners for repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The Liberty's fanout limit of 8 binds the tree, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The post-CTS hook repairs timing once the SDC has been read against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1

# Plain fill without decaps. The pre-route hook places it, so the router sees the final rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export OR_SEED = 42
export NUM_CORES = 2

# Tcl hooks, written into the run folder by run_flow.py
SEARCH_HOOKS ?= $(CURDIR)/hooks
export MAKE_TRACKS = $(SEARCH_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(SEARCH_HOOKS)/fastroute.tcl
export POST_CTS_TCL = $(SEARCH_HOOKS)/post_cts.tcl
export PRE_DETAIL_ROUTE_TCL = $(SEARCH_HOOKS)/pre_detail_route.tcl
