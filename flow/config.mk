export DESIGN_NAME = rinda_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rinda_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/rinda_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The kit's nearest views to VDDD's ends (1.62 and 1.98 V). Cold is the worse end for
# both setup and hold here: the 100 C views gave more slack on the routed block.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
