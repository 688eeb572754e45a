# ============================================================================
# config.mk  ORFS design settings for the controller
# ============================================================================

PDK_ROOT       ?= /opt/pdk
LIVETHERM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIVETHERM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = livetherm_ctrl
export DESIGN_NICKNAME = livetherm_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LIVETHERM_ROOT)/rtl/livetherm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LIVETHERM_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIVETHERM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIVETHERM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------

# Derates for every step that times the design
export LIVETHERM_SDC                    = $(SDC_FILE)
export PRE_FLOORPLAN_TCL                = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_GLOBAL_PLACE_TCL             = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_RESIZE_TCL                   = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_CTS_TCL                      = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(LIVETHERM_ROOT)/flow/derate.tcl
export PRE_FINAL_REPORT_TCL             = $(LIVETHERM_ROOT)/flow/derate.tcl

# Hold is repaired with margin because the routed parasitics differ from
# the estimates that repair works on.
export HOLD_SLACK_MARGIN = 0.1
