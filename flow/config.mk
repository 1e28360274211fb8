# deslo_ctrl through OpenROAD-flow-scripts on the kit's stock ihp-sg13g2 platform.
# Read by $(FLOW_HOME)/Makefile, which flow/run.py calls with DESLO_ROOT (the project's
# root), WORK_HOME (the run folder) and NUM_CORES set. Times in ns.

export DESIGN_NAME     = deslo_ctrl
export DESIGN_NICKNAME = deslo_ctrl
export PLATFORM        = ihp-sg13g2

# Synthesis: Yosys's built-in read_slang, every source under rtl/ (the top is deslo_ctrl)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(DESLO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(DESLO_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the clock tree stage: POST_CTS_TCL reads the SDC under this name
export DESLO_SDC          = $(DESLO_ROOT)/flow/constraint.sdc
# ABC maps against the slow corner's Liberty, where setup binds, and the tighter clock, the
# divider domain's 4.2 ns (design review R8)
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 4200
# ABC's area script: its speed script gave 40 % more cells (9,200) for no setup closure, and
# detailed routing of that many took past the time budget
export ABC_AREA = 1

# Timing repair at both corners of the platform: slow for setup, fast for hold
export CORNERS = slow fast
# some margin over zero hold slack: the flow's estimate of the fast corner differs
# from the routed block's extraction read one corner at a time
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
# setup repair works on the worst 5 % of the failing endpoints, and skips the last gasp:
# the worst slack is what is judged, and a repair over every endpoint ran past the time budget
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# Floorplan: a small square core; the platform's rings (TopMetal1/2) sit in CORE_MARGIN
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.68
# routing tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5
export MAKE_TRACKS   = $(DESLO_ROOT)/flow/make_tracks.tcl
# global routing: layer capacity adjustment of 0.3
export FASTROUTE_TCL = $(DESLO_ROOT)/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves too; the root's
# buffers at most 100 um apart
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the ports' budgets follow the tree: repair after re-reading the SDC with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESLO_ROOT)/flow/post_cts.tcl

# Fill: filler cells only (decaps are not placed as filler), placed before detailed routing;
# metal density fill with the platform's rules, for the kit's density checks
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESLO_ROOT)/flow/pre_route.tcl
export USE_FILL            = 1
