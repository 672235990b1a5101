# Calibration logic on sky130hd

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RC := $(PDK_ROOT)/sky130A/libs.tech/openlane

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_fsm.sv
export SDC_FILE = $(FLOW_SOURCE)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the slow and fast ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Time the routed block at maximum RC when slow and minimum RC when fast
SLOW_RC_RULES = $(KIT_RC)/rules.openrcx.sky130A.max.calibre
FAST_RC_RULES = $(KIT_RC)/rules.openrcx.sky130A.min.calibre

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair hold with some room, because the flow repairs on its own parasitic estimates
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1
export OR_SEED = 1

# Pin access takes over a minute on one core. A first pass with one access point a pin
# shortens the flow's own pass before global routing to about 20 s, and detailed routing
# reuses its result. These arguments replace the flow's own, so the seed is given again.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/pin_access.tcl
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -verbose 1

# Leave out the flow's own timing reports, which run.py makes from the final database
export SKIP_REPORT_METRICS = 1
