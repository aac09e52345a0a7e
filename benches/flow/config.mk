# ctrl on ihp-sg13g2

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/../..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/ctrl.sdc

# Synthesis aims at the 1.0 ns code-to-en budget, not at the tester clock
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Corners from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# A denser core is too narrow for the TopMetal1 straps of the stock grid
# (PDN-0185).
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Clock tree
# The Liberty fan-out limit of 8 holds on the clock nets too, at the leaves
# and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decap cells
# The fill step comes after detailed routing, and decap cells are clean only
# when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
