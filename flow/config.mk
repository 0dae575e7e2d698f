export DESIGN_NAME = lock_detect
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lock_detect.sv
export SDC_FILE      = $(FLOW_DIR)/lock_detect.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# the power rings need about 17 um outside the core
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# clock tree
# the kit's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# routing
# the platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
