# pair_ctrl takes every setting of lane_ctrl's flow, with its own top, sources and SDC.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME     = pair_ctrl
export DESIGN_NICKNAME = pair_ctrl
export VERILOG_FILES   = $(sort $(wildcard $(PROJECT_HOME)/rtl/lane_*.sv)) $(PROJECT_HOME)/rtl/pair_ctrl.sv
export SDC_FILE        = $(PROJECT_HOME)/flow/pair_constraint.sdc
WORD_PORTS             = d0[*] d1[*]
