# ----------------------------------------------------------------------------
# config.mk  ORFS configuration of the DWA logic
# ----------------------------------------------------------------------------

DWA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DWA_ROOT     := $(abspath $(DWA_FLOW_DIR)/..)
DWA_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME     = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE        = $(DWA_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under this name.
export DWA_SDC_FILE    = $(DWA_FLOW_DIR)/constraint.sdc

# The flow takes the ABC target from the first "-period" word of the SDC,
# which here is a Tcl variable, so it is given in ps.
export ABC_CLOCK_PERIOD_IN_PS = 3906250

export NUM_CORES       = 2

# ============================================================================
# Corners
# ============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(DWA_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DWA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ============================================================================
# Floorplan
# ============================================================================

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# ============================================================================
# Timing repair
# ============================================================================

# Port budgets count from the built tree, so the stock repair after clock
# tree synthesis is replaced by the hook, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DWA_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ============================================================================
# Reports
# ============================================================================

export POST_FINAL_REPORT_TCL = $(DWA_FLOW_DIR)/final_report.tcl
