# Slice logic on sky130hd

LOGIC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_RTL ?= $(abspath $(LOGIC_FLOW)/../rtl)
LOGIC_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dq_logic
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW)/dq_logic.sdc

# Keep the SDC's path under a name of its own, because the flow erases SDC_FILE before the hook
# that runs after the clock tree.
export LOGIC_SDC_FILE = $(LOGIC_FLOW)/dq_logic.sdc

# Aim ABC at the 200 MHz period
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Map adders to gates
# ABC can't restructure the kit's fa and ha cells, and their ripple chains missed setup at slow by
# 2.5 ns in the word compare and 0.2 ns in the run tracker.
export ADDER_MAP_FILE :=

# Repair both corners
# The platform maps at its typical library, then every repair and report sees both of these.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Keep the pins 3 um from the core
# A pin reaches about 1.2 um in from the die edge. With the platform's 1 um margin a met4 strap that
# fell at the core's right edge put its via stacks within spacing of 16 met3 pins, which detailed
# routing could not clear.
export CORE_MARGIN = 3

# Port budgets follow the tree
# Timing is repaired after the tree, once the SDC has been read again with the clock latencies known.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW)/post_cts.tcl

# Pad tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(LOGIC_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_FLOW)/padding.tcl
export PRE_CTS_TCL = $(LOGIC_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_FLOW)/padding.tcl
