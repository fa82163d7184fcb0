FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = giecol_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/giecol_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is as small as the platform's grid allows, which needs room for one
# TopMetal1 and one TopMetal2 strap at 13.6 um.
export DIE_AREA = 0 0 95.04 94.5
export CORE_AREA = 17.28 17.01 77.76 77.49
export PLACE_DENSITY = 0.6

# global_connect skips dont_touch instances, so the kept cells get their supplies here.
export PRE_PDN_TCL = $(FLOW_DIR)/connect_kept.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_timing.tcl

# Tracks on the cells' grid (0.48 um sites, 0.42 um in y) and a routing layer
# adjustment of 0.3, in place of the platform's own.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
