# The flow is started by flow/run.sh, which gives DESIGN_CONFIG as an absolute path.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_fsm.sv
export SDC_FILE      = $(FLOW_DIR)/cal_fsm.sdc

# SystemVerilog through Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang

# The stock flow reads a clock period in ns from the SDC and hands it to abc as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Slow and fast corners
# The kit's hottest slow view and its coldest fast view, nearest to ss_hot and ff_cold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fixed die
# About 20% utilisation; the core spans two of the grid's met4 and met5 strap pitches.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

export OR_SEED = 1
