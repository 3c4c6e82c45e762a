export DESIGN_NAME = siacor_logic
export DESIGN_NICKNAME = siacor_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/siacor_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners
# The kit has no views at 1.71 V and 1.89 V, so the 1.60 V and 1.95 V views bracket the supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, core edges on the unithd grid
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.7 89.76
export PLACE_DENSITY = 0.45

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# fixed router seed
export OR_SEED = 7

# slack per corner for siacor.flow
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack_report.tcl
