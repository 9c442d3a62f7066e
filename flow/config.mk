# bioslope_logic through the stock ORFS flow on ihp-sg13g2
export DESIGN_NAME = bioslope_logic
export DESIGN_NICKNAME = bioslope_logic
export PLATFORM = ihp-sg13g2

BIOSLOPE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(sort $(wildcard $(BIOSLOPE_ROOT)/rtl/*.sv))
export SDC_FILE = $(BIOSLOPE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of our own
export BIOSLOPE_SDC = $(SDC_FILE)

# both timing corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' 0.48 x 0.42 um grid: ours fall on it.
export MAKE_TRACKS = $(BIOSLOPE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BIOSLOPE_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port budgets count from the built tree, so timing repair after CTS runs in our own
# step, once the SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIOSLOPE_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Decap cells break rule M1.b, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
