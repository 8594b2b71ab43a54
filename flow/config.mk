#----------------------------------------------------------------------
# config.mk  ORFS configuration of the wake-up sequencer
#----------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

#------------------------------------------------------------------ design
export DESIGN_NAME     = mvx_seq
export DESIGN_NICKNAME = mvx_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/mvx_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

#------------------------------------------------------------------ corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

#------------------------------------------------------------------ floorplan and place
# The stock grid needs a core over 54 um wide for its TopMetal1 straps.
export CORE_UTILIZATION  = 22
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

#------------------------------------------------------------------ clock tree
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#------------------------------------------------------------------ route and finish
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 42

# Decap cells are left out of the filler.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
