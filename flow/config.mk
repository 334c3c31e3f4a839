export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = kahtra_counter
export DESIGN_NICKNAME = kahtra_counter

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kahtra_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree
# the Liberty fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# the platform's tracks miss the cells' grid, so own tracks are laid on it, and a
# layer adjustment of 0.3 shortens global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break M1.b, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run
export NUM_CORES = 2
export OR_SEED = 42
