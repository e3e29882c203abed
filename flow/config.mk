# Cherm trim register, ORFS design

export DESIGN_NAME = cherm_trim
export DESIGN_NICKNAME = cherm_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cherm_trim.sv
export SDC_FILE = $(DESIGN_DIR)/cherm_trim.sdc

# Share the machine
export NUM_CORES ?= 2

# Repair both corners
# Hold is repaired to 0.1 ns so that it stays met when the bench times each corner on its own.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Tracks on the cell grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so clusters stay at 8 sinks and the root is
# buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill before detailed routing
# The decap cells are left out because they are not clean on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
