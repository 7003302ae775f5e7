FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wakeup_qualifier
export DESIGN_NICKNAME = wakeup_qualifier
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)../rtl/wakeup_qualifier.sv
export SDC_FILE = $(FLOW_SOURCE)wakeup_qualifier.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The smallest square that still takes one met4 and one met5 strap of the
# platform's grid (offset 13.6 um, pitch 27.2 um) over the core.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.35

# TIMING CORNERS
# The stock flow repairs at every corner listed here. The kit has no 125 C
# view, so the fast corner takes ff_100C_1v95.
STANDARD_CELL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELL_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELL_LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock reports give the worst slack over both corners; this one adds each corner's.
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)corner_slack.tcl
