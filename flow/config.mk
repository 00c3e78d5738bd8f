# achrun_ctrl through the stock ORFS flow on ihp-sg13g2 (DESIGN_CONFIG for $(FLOW_HOME)/Makefile)

ACHRUN_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ACHRUN_ROOT := $(abspath $(ACHRUN_FLOW)/..)

export DESIGN_NAME = achrun_ctrl
export PLATFORM = ihp-sg13g2

# Design
export VERILOG_FILES = $(ACHRUN_ROOT)/rtl/achrun_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ACHRUN_FLOW)/achrun_ctrl.sdc

# The flow drops SDC_FILE before clock tree synthesis, so post_cts.tcl finds the SDC under this name.
export ACHRUN_SDC = $(ACHRUN_FLOW)/achrun_ctrl.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
# The platform's own tracks miss the cells' grid, and routing on them takes about three times as long.
export MAKE_TRACKS = $(ACHRUN_FLOW)/make_tracks.tcl

# Clock tree
# Liberty allows a fanout of 8 on every net, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Repair waits for post_cts.tcl, which reads the SDC again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ACHRUN_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(ACHRUN_FLOW)/fastroute.tcl
# Filling comes after detailed routing, where decap cells are not clean, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
