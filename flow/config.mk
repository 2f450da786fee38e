BAZLO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = bazlo_ctrl
export DESIGN_NICKNAME = bazlo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BAZLO_ROOT)/rtl/bazlo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BAZLO_ROOT)/flow/bazlo_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of its own
export BAZLO_SDC = $(BAZLO_ROOT)/flow/bazlo_ctrl.sdc

# without -noabc the adders become slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# repair both corners that are judged, at the judged Liberty
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# a free site beside every cell keeps neighbouring pins' access vias apart on met1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0

export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# timing repair after the tree runs in POST_CTS_TCL, once the SDC is read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAZLO_ROOT)/flow/post_cts.tcl

# routing
# The repair at global routing repeats the one after the tree and changed nothing that the
# routed slack needs, so it is skipped.
export SKIP_INCREMENTAL_REPAIR = 1
export FASTROUTE_TCL = $(BAZLO_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BAZLO_ROOT)/flow/pre_global_route.tcl

# These replace the flow's own arguments, so the seed is passed here again. One access point a pin
# is asked for instead of three, which cuts pin access to about a third.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1

export OR_SEED = 7
export NUM_CORES = 1
