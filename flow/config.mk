# ORFS design config for the decimator on IHP SG13G2 (run by flow/run.sh).
IGLOO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = decimator
export PLATFORM      = ihp-sg13g2
# yosys's own SystemVerilog reader takes the file as it is; read_slang
# (SYNTH_HDL_FRONTEND = slang) gives the same netlist.
export VERILOG_FILES = $(abspath $(IGLOO_FLOW)/../rtl/decimator.sv)
export SDC_FILE      = $(IGLOO_FLOW)/decimator.sdc

# About 230 cells: a small core inside the platform's 17.5 um ring margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair both corners, not just the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; global routing holds back 30 % of each layer.
export MAKE_TRACKS   = $(IGLOO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(IGLOO_FLOW)/fastroute.tcl

# A small block: few threads keep placement quick on a busy machine.
export NUM_CORES ?= 4

# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
