# KEET controller flow

KEET_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KEET_ROOT := $(abspath $(KEET_FLOW_DIR)/..)

export DESIGN_NAME = keet_conv
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KEET_ROOT)/rtl/keet_conv.sv
export SDC_FILE = $(KEET_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs about 17 um between the core and the die edge, so
# the core is kept 20.16 um inside (a whole number of sites and of Metal1 tracks).
export DIE_AREA = 0 0 141.12 142.38
export CORE_AREA = 20.16 20.16 120.96 122.22
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KEET_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(KEET_FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final reports
export POST_FINAL_REPORT_TCL = $(KEET_FLOW_DIR)/report.tcl
