FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = elmcal_cal

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/elmcal_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export NUM_CORES = 2

# TIMING CORNERS
# The kit has no view at 1.62 or 1.98 V, so ss at 1.60 V and ff at 1.95 V stand in. At these supplies the
# cold views gave the least setup slack (ss) and the least hold slack (ff) on the synthesised netlist.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# core edges on the site grid (0.46 by 2.72 um)
export DIE_AREA = 0 0 68 68
export CORE_AREA = 5.52 5.44 62.1 62.56
export PLACE_DENSITY = 0.5
