# lepcurve_ctrl on the stock ORFS flow, read as DESIGN_CONFIG by flow/run.sh
FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lepcurve_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_INPUTS)/../rtl/lepcurve_ctrl.sv
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc
export NUM_CORES ?= 2

# floor plan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.70

# The trim lines are static and end on level shifters beside the block, so
# only the inputs get port buffers: twenty output buffers would add about 2 nW
# of leakage to a budget of 36 nW at the typical view
export BUFFER_PORTS_ARGS = -inputs

# slow and fast views, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair runs after the tree is built, once the SDC is read again with
# propagated clocks. SDC_FILE is erased before the CTS stage, so the
# constraints travel under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Fill goes in after detailed routing, so it takes no decap cells: those are
# clean only when placed before the router runs
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
