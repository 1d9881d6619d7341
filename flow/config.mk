export PLATFORM    = asap7
export DESIGN_NAME = kalvex_logic
export DESIGN_NICKNAME = kalvex

export KALVEX_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export KALVEX_ROOT     := $(abspath $(KALVEX_FLOW_DIR)/..)
export KALVEX_SDC      := $(KALVEX_FLOW_DIR)/kalvex.sdc

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(KALVEX_ROOT)/rtl/,kalvex_pkg.sv clock_gate.sv deser.sv regs.sv sequencer.sv offset_cal.sv lms.sv margin_scan.sv prbs.sv kalvex_logic.sv)
export SDC_FILE      = $(KALVEX_SDC)

# the flow reads the period for abc from the SDC's text, which names it by a
# variable here, so it is given as the faster clock's
export ABC_CLOCK_PERIOD_IN_PS = 640

# The platform's adder map builds ripple chains of half and full adders, which
# made the 32-bit counts the longest paths; without it yosys and abc build
# faster adders.
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair at both
export CORNER     = WC
export CORNERS    = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# timing-driven global placement aborts in OpenSTA's required-time search
# (sta::RequiredCmp) while rebuffering this netlist; timing is repaired after
# placement and after the tree instead
export GPL_TIMING_DRIVEN = 0

# timing is repaired once the tree is built and the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KALVEX_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 10
export TNS_END_PERCENT        = 5
export SETUP_SLACK_MARGIN     = 30
export PRE_GLOBAL_ROUTE_TCL   = $(KALVEX_FLOW_DIR)/repair_bound.tcl
export KALVEX_REPAIR_ITERATIONS = 200

export NUM_CORES ?= 2
