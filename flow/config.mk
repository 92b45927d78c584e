# hasp_ctrl on sky130hd

HASP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HASP_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hasp_ctrl
export PLATFORM    = sky130hd

# The flow takes SystemVerilog through its slang front end, which calls the read_slang built
# into Yosys, so no plugin is loaded.
export VERILOG_FILES      = $(HASP_ROOT)/rtl/hasp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HASP_ROOT)/flow/hasp_ctrl.sdc

# The flow repairs at the cold library of each corner. At 1.60 V the logic's own paths are
# slower cold (temperature inversion): on the routed logic the counter's carry path took 5.83 ns
# at ss_n40C_1v60 against 5.49 ns at ss_100C_1v60. ff_n40C_1v95 has the fastest cells, and the
# two fast libraries differed by 7 ps in hold slack. The flow bench times every corner at both
# temperatures, because the worst slack can fall on either.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HASP_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HASP_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50

# repair after the tree with the project's constraints
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HASP_ROOT)/flow/post_cts.tcl
export HASP_CTRL_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export OR_SEED = 7
