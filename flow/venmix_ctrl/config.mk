CTRL_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(realpath $(CTRL_FLOW)/../..)
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = venmix_ctrl
export DESIGN_NICKNAME = venmix_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/venmix_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
export CTRL_SDC = $(CTRL_FLOW)/constraint.sdc

# CORNERS
# ss at 1.60 V and 100 C is slower than the supply's 1.62 V and 85 C. The kit has no
# fast Liberty above 1.95 V, so hold is repaired at ff, 1.95 V, -40 C with a margin
# that covers the few percent that 1.98 V would take off those short paths.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(CTRL_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW)/tie_padding.tcl

# SLACK BY CORNER
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/corner_slack.tcl
