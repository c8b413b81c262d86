# ============================================================================
# config.mk : OpenROAD flow settings for pll_ctrl
# ============================================================================
FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Run output stays under build/, outside the flow's install and the committed tree.
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# ---- corners ----
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- synthesis ----
# The SDC gives the period through a variable, which the flow's own scan of -period misses.
export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 10000
export TMPDIR                 = /tmp

# ---- floorplan and placement ----
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# conb_1 needs a site of space either side at every legalisation, to avoid npc.2 against some neighbours.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ---- routing ----
# The router reuses the pin access that global routing found and kept current
# through repair. Each fresh pin access costs about 100 s of the 10-minute budget.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access

# ---- final report ----
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# ---- timing repair ----
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---- run ----
export NUM_CORES = 2
export OR_SEED   = 42
