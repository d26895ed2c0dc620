PEARC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PEARC_ROOT := $(abspath $(PEARC_FLOW)/../..)
PEARC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pearc_ssc
export DESIGN_NICKNAME = pearc_ssc
export PLATFORM = sky130hd

export VERILOG_FILES = $(PEARC_ROOT)/rtl/pearc_ssc.sv
export SDC_FILE = $(PEARC_FLOW)/pearc_ssc.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PEARC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PEARC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# hooks
# The constraints name the divided clock at the buffer divider_tap, so no step of the flow may remove it.
export PRE_FLOORPLAN_TCL = $(PEARC_FLOW)/keep_tap.tcl

export NUM_CORES = 2
