export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# repair
export HOLD_SLACK_MARGIN = 0.1

# worst slack of each corner, read by the flow script
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
