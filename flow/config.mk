export DESIGN_NAME = pbs_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pbs_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Synthesis still maps against the platform's typical Liberty. Placement,
# tree and repair see both corners, so hold is fixed at the fast one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The offset search's trim registers take about 5300 um2 of cells at
# synthesis, so the core is sized for about a third of it filled.
export DIE_AREA  = 0 0 140 140
# Core edges on the unithd site grid
export CORE_AREA = 5.52 5.44 134.32 133.28
export PLACE_DENSITY = 0.45
