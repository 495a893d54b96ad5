# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for ldo_ctrl
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = ldo_ctrl
export DESIGN_NICKNAME    = ldo_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ldo_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Timing corners
# ============================================================================
# The slow corner sits below the lowest input at which the controller runs.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

$(foreach lib,$(SLOW_LIB_FILES) $(FAST_LIB_FILES),$(if $(wildcard $(lib)),,$(error no Liberty file $(lib))))

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ============================================================================
# Timing repair
# ============================================================================
# Repair after the clock tree runs from post_cts.tcl, which rereads the
# constraints with the clock propagated.

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export DONBIA_SDC             = $(FLOW_DIR)/constraint.sdc

# conb_1 next to some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/pad_ties.tcl
export DONBIA_PAD_TIES                   = $(FLOW_DIR)/pad_ties.tcl

# ============================================================================
# Run limits
# ============================================================================

export NUM_CORES                    = 2
export DETAILED_ROUTE_END_ITERATION = 20
