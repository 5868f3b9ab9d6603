export DESIGN_NAME     = codra_ctrl
export DESIGN_NICKNAME = codra_ctrl
export PLATFORM        = ihp-sg13g2

# SOURCES
# The flow places the netlist of scripts/synth_ctrl.tcl as it is, because the
# powerdown bench simulates the SPICE netlist of that same synthesis.
export SYNTH_NETLIST_FILES = $(CODRA_ROOT)/build/rtl/codra_ctrl_cells.v
export SDC_FILE            = $(CODRA_ROOT)/flow/codra_ctrl.sdc

# CORNERS
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CODRA_ROOT)/flow/tracks.tcl

# Only the outputs get port buffers. The comparator decisions arrive late in
# the half cycle, and a buffer on each input would spend 0.2 ns of it.
export BUFFER_PORTS_ARGS = -outputs

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 100
export CTS_BUF_DISTANCE     = 50

# ROUTING
export FASTROUTE_TCL = $(CODRA_ROOT)/flow/fastroute.tcl
export OR_SEED       = 7

# FILL
# The fill is kept free of the kit's decap cells, which the sign-off's closing
# notes for ihp-sg13g2 ask for.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
