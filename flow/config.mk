# sar_ctrl through the stock OpenROAD flow (OpenROAD-flow-scripts) on sky130_fd_sc_hd.
# Run by flow/run.py: make -C $FLOW_HOME/flow DESIGN_CONFIG=<this file> WORK_HOME=<a scratch folder>.
# Paths count from this file's folder, so the flow reads rtl/sar_ctrl.sv as it stands when it runs.

SAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

# SystemVerilog through Yosys's built-in slang frontend (typedef enum, logic, always_ff, $clog2).
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(SAR_ROOT)/flow/sar_ctrl.sdc
# The flow unsets SDC_FILE before clock tree synthesis: flow/post_cts.tcl reads it under this name.
export SAR_SDC  = $(SAR_ROOT)/flow/sar_ctrl.sdc

# A 1 MHz controller: synthesis for area. ABC's clock in ps (1 us), stated here because the flow
# would otherwise pass the SDC's clk_period as it stands (1000.0, in ns) as picoseconds.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# 30 registers and about 220 cells: a core at 40% use, placed at 60% local density.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# The flow repairs at both of the specification's extremes, one Liberty view each:
#   slow: ss, 1.60 V, -40 C (ss_cold is ss, 1.62 V, -40 C; 20 mV below it)
#   fast: ff, 1.95 V, -40 C (the fastest view within the range of supply and temperature; faster
#         than ff_hot, ff, 1.98 V, 85 C, for hold)
# Synthesis and the flow's own tt reports use the platform's LIB_FILES (tt, 1.80 V, 25 C).
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns beyond zero at each corner, so that the routed layout (its wires
# replace the placement's estimates) keeps positive hold slack.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# The clock tree's own repair is skipped; flow/post_cts.tcl reads the SDC again with the tree
# built (propagated clock), then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_ROOT)/flow/post_cts.tcl

# Tie cells keep a site of space on each side at every legalisation (flow/pad_conb.tcl).
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SAR_ROOT)/flow/pad_conb.tcl
export PRE_DETAIL_PLACE_TCL             = $(SAR_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL                      = $(SAR_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SAR_ROOT)/flow/pad_conb.tcl

# Two threads at most: CI runs the flow beside many ngspice runs.
export NUM_CORES ?= 2
