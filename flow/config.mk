export DESIGN_NAME = illstair_ctrl
export DESIGN_NICKNAME = illstair_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/illstair_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/illstair_ctrl.sdc

# timed and repaired at both Liberty extremes of the supply and temperature range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
# pins on neighbouring met3 tracks left spacing violations that detailed routing never cleared
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

export NUM_CORES = 2
