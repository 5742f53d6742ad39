export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = vref_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vref_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# results, logs, reports and objects stay out of the flow's own tree
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES ?= 2

# the flow's scan of the SDC misses a period held in a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 208333

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# repair both slow files and the fast one: ss 100 C and -40 C at 1.60 V, ff -40 C at 1.95 V
# (the kit's fast files stop at 1.95 V, below dvdd's 1.98 V)
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow slow_cold fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets move once the tree is built, so repair after reading the constraints again
export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# conb_1 padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/pad.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pad.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pad.tcl
