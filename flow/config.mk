# trim_sar on ihp-sg13g2
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)trim_sar.sv
export SDC_FILE = $(FLOW_DIR)trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both stdcell corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export ABC_CLOCK_PERIOD_IN_PS = 488281
export ABC_AREA = 1

# Floorplan
# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.55

# Clock tree
# The stdcell Liberty limits fanout to 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so lay them on the cell pitch.
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 1
