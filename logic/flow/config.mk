# ----------------------------------------------------------------------------
# config.mk - ORFS design configuration of the row sequencer
# ----------------------------------------------------------------------------

FLOW_DIR       := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR    := $(abspath $(FLOW_DIR)/../..)
SEQUENCER_ROWS ?= 1024

# ---------------------------------------------------------------- design
export DESIGN_NAME        = row_sequencer
export DESIGN_NICKNAME    = row_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/logic/row_sequencer.sv
export VERILOG_TOP_PARAMS = ROWS $(SEQUENCER_ROWS)
export SYNTH_HDL_FRONTEND = slang

# With Yosys's early ABC pass the exposure arithmetic ends up as ripple
# chains of half adders that miss 20 ns at the slow corner. The final ABC
# mapping still runs.
export SYNTH_ARGS         = -noabc

# ORFS drops SDC_FILE before clock tree synthesis, so the hooks read the
# constraints under a name of their own.
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC      = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
# Synthesis maps to the platform's typical library. Placement, the clock tree
# and routing repair the slow and fast ends that sign-off takes for sky130hd:
# ss at 100 C and 1.60 V, ff at -40 C and 1.95 V.
SC_HD_LIB                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- repair
# Port delays count from the built tree, so timing is repaired in the hook
# after the tree, with the constraints sourced again.
export SKIP_CTS_REPAIR_TIMING           = 1
export POST_CTS_TCL                     = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN                = 0.1
export TNS_END_PERCENT                  = 100

# conb_1 beside some cells breaks npc.2, so it is padded at every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl

# ---------------------------------------------------------------- run
export NUM_CORES          = 4
export OR_SEED            = 1
