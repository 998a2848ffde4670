# Sequencer on sky130hd
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# Read the RTL and constraints from the project
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair timing at the slow and fast corners
# The views are the nearest ones outside the supply and temperature range (1.62 to 1.98 V, -40 to 85 C).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 30

# Fix the seed and threads
export OR_SEED = 1
export NUM_CORES = 2
