# ============================================================================
# config.mk  -  Sequencer settings for the stock OpenROAD flow
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = sikrail_ctrl
export DESIGN_NICKNAME = sikrail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sikrail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both corners are repaired and reported. The Liberty files are the kit's own,
# which are newer than the copies under the flow's platform.

STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring needs a core of at least 100 um and 20 um around it.

export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.50

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, clock nets too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
