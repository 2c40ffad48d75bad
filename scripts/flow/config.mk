FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ovars_logic
export DESIGN_NICKNAME = ovars_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ovars_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too, so the leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock repair after the tree keeps the port delays of the ideal clock. It is skipped, and
# post_cts.tcl reads the SDC again against the built tree before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export OVARS_SDC_FILE = $(SDC_FILE)

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/report_corners.tcl

# RUN
export NUM_CORES = 2
