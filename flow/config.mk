export DESIGN_NAME = rs_march
export DESIGN_NICKNAME = rs_march
export PLATFORM = sky130hd

export VERILOG_FILES = $(RUSENSE_ROOT)/rtl/rs_march.sv
export SDC_FILE = $(RUSENSE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
