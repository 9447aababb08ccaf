# ORFS design configuration of ripple_lfsr on sky130hd (logic/flow.sh runs it).
LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ripple_lfsr
export DESIGN_NICKNAME = ripple_lfsr
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(LOGIC_DIR)/ripple_lfsr.sv
export SDC_FILE           = $(LOGIC_DIR)/ripple_lfsr.sdc

# Repair at both ends of the rail (1.62 to 1.98 V, -20 to 85 C) with the kit's nearest Liberty:
# ss at 1.60 V, below the low end, and ff at 1.95 V, the highest the kit gives (none at 1.98 V).
# Both are the -40 C ones: at 1.60 V cold is the slower (the cells' temperature inversion); at
# 1.95 V cold flops launch soonest (clock to Q 6% below hot), which sets hold on the shift chain.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Placed, the block takes about 1,400 um2 (flops, port buffers, clock tree, taps): a 60 um core
# holds one met4 and one met5 strap of the stock grid (27 um pitch) at about 40% utilisation.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# Hold is repaired past zero so the derated sign-off timing keeps it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
