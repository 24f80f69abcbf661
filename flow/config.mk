# ORFS configuration of the band search on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = nesvo_band_search
export DESIGN_NICKNAME = nesvo_band_search
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(PROJECT_ROOT)/rtl/nesvo_band_search.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES = 2

# Timing corners
# The slow library lies below the 1.5 V supply minimum and colder than 0 C, where sky130hd is
# slowest at low supply. The fast one is the 1.95 V maximum, again cold, which is the faster end.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Finish
export USE_FILL = 1
export OR_SEED = 1
