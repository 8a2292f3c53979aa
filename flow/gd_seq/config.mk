# gd_seq on sky130hd

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gd_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(SEQ_FLOW_DIR)/../../rtl/gd_seq.sv)
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.30

# The flow repairs every corner listed here, so hold is fixed at the fast one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A conb_1 beside some cells breaks npc.2, so it keeps a free site on each
# side at every legalisation.
export PRE_DETAIL_PLACE_TCL = $(SEQ_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(SEQ_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_FLOW_DIR)/padding.tcl

export NUM_CORES ?= 1
