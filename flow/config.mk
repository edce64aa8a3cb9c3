# ORFS design configuration of the phase generator on ihp-sg13g2

CLEARSETTLE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CLEARSETTLE_FLOW := $(CLEARSETTLE_ROOT)/flow
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = phase_gen
export DESIGN_NICKNAME = phase_gen
export PLATFORM = ihp-sg13g2

# Netlist from make rtl, so the flow runs no synthesis of its own
export SYNTH_NETLIST_FILES = $(CLEARSETTLE_ROOT)/build/phase_gen/phase_gen.v
export SDC_FILE = $(CLEARSETTLE_FLOW)/phase_gen.sdc

# Corners
# The stock flow repairs only the corner it has loaded, so both extremes are given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CLEARSETTLE_FLOW)/tracks.tcl

# Clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(CLEARSETTLE_FLOW)/fastroute.tcl

# Fill goes in after detailed routing, where the decap cells are not clean on this
# kit, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
