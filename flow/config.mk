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

# FLOORPLAN
# The die is fixed rather than grown from a utilisation. At 40 % utilisation the logic's die came out 232.9 um
# wide, and the last met4 strap (pitch 27.14 um) then sat at the right edge, where its via stacks' met3 pads lay
# 0.2 um from the pins and left 18 spacing violations that detailed routing could not clear. Here the last
# straps stand 7 um (met4) and 5 um (met5) inside the edges, at about 41 % utilisation.
export DIE_AREA = 0 0 240 240
export CORE_AREA = 1.38 2.72 238.28 236.64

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

# DETAILED ROUTING
# Global routing leaves its pin access points in the database and nothing moves before detailed routing, which
# would otherwise compute them again. The whole flow took 775 CPU-s with this and 1299 without. The other
# arguments are the flow's own.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# CORNER REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_report.tcl
