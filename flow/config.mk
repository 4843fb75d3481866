export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# The tree is repaired after the SDC is read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export DECIMATOR_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
