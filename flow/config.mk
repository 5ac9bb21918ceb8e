FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sscg_logic
export DESIGN_NICKNAME = sscg_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(REPOSITORY_ROOT)/logic/*.sv))
export SDC_FILE = $(FLOW_DESIGN_DIR)/sscg_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

# Without abc the adders keep their fast structure on this platform.
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 40

# SLOW AND FAST CORNERS
# The nearest views outside the analog corners (1.71 V at 125 C, 1.89 V at -40 C): lower supply when slow,
# higher supply when fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORT BUDGETS AFTER THE TREE
# The SDC counts port delays from the registers' mean clock arrival, which exists only once the tree is built,
# so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# CORNER REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_report.tcl
