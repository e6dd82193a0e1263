# ORFS design of the SWATH sample sequencer on sky130hd
export SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = swath_seq
export DESIGN_NICKNAME = swath_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_FLOW_DIR)/../rtl/swath_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/swath_seq.sdc

# floorplan
# The block has sixteen registers and about fifty gates, and comes out as a 60 um square die.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# repair at both timing corners
# The slow view is the kit's nearest below the 1.5 V minimum, at -40 C because cells are slower
# cold than hot at this supply.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the clock tree's mean arrival, so the SDC is read again once the tree
# is built and timing is repaired there instead of in the stock CTS step. The flow unsets
# SDC_FILE before CTS, so the hook gets the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC_FILE           = $(SDC_FILE)

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(SEQ_FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(SEQ_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SEQ_FLOW_DIR)/tie_padding.tcl
