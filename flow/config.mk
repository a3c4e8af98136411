PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = incaster_ctrl
export DESIGN_NICKNAME = incaster_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/incaster_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export INCASTER_SDC = $(SDC_FILE)

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# padding for tie cells, set again before each legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/pad_ties.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pad_ties.tcl

# the SDC is read again once the tree is built, so that repair sees propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
