export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SINC3_FLOW)/../rtl/sinc3.sv
export SDC_FILE = $(SINC3_FLOW)/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so they are remade on it.
export MAKE_TRACKS = $(SINC3_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SINC3_FLOW)/fastroute.tcl

# The decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
