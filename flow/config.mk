LEOTAP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LEOTAP_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = leotap_trim
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(abspath $(LEOTAP_FLOW)/../rtl/leotap_trim.sv)
export SDC_FILE = $(LEOTAP_FLOW)/leotap_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# CORNERS
# Synthesis maps on the typical library. Repair and the final report see both corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LEOTAP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LEOTAP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# TIE CELL PADDING
# A conb_1 placed against some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(LEOTAP_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LEOTAP_FLOW)/padding.tcl
export PRE_CTS_TCL = $(LEOTAP_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LEOTAP_FLOW)/padding.tcl

export NUM_CORES = 1
export EQUIVALENCE_CHECK = 0
