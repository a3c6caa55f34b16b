export DESIGN_NAME = pesca_cal
export DESIGN_NICKNAME = pesca_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pesca_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/pesca_cal.sdc

# Yosys's generic synth step without its own abc pass
export SYNTH_ARGS = -noabc

# the stock flow repairs only the corners it is given
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
export OR_SEED = 7
