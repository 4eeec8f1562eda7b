export PLATFORM        = asap7
export DESIGN_NAME     = lane_ctrl
export DESIGN_NICKNAME = lane_ctrl

PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_HOME)/rtl/lane_*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/constraint.sdc
export PRE_CTS_TCL        = $(PROJECT_HOME)/flow/pre_cts.tcl

# Ports that the sign-off report times against the word window
WORD_PORTS = d[*]

# CORNERS
# Synthesis maps against the slow library, every later step repairs at both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# The first controller, at 45 % utilisation and a density of 0.6, was left with two M1 spacing
# violations at flip-flop pins that the router's stubborn-tile iterations did not clear, hence the
# spread and the padding. A later version routed clean at those settings.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
export FASTROUTE_TCL = $(PROJECT_HOME)/flow/fastroute.tcl

# Timing-driven global placement aborted in the rebuffer's required-time update (an assertion in
# RequiredCmp), so placement is wirelength-driven and timing is repaired after it.
export GPL_TIMING_DRIVEN = 0

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# THREADS
# The count is fixed rather than taken from the machine, and a waiting thread sleeps instead of
# spinning. Beside the lane simulations, 8 spinning threads took the flow from about 700 to 1400 CPU s,
# 400 of them in global placement. The layout is the same at 1, 2, 4 and 8 threads.
export NUM_CORES       = 4
export OMP_WAIT_POLICY = PASSIVE

# RUN TIME
# Nothing reads the per-step metric reports or the flow's own IR-drop estimate.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
