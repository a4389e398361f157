export DESIGN_NAME = twinsar_ctrl
export DESIGN_NICKNAME = twinsar_ctrl
export PLATFORM = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TWINSAR_ROOT)/rtl/twinsar_ctrl.sv
export SDC_FILE = $(TWINSAR_ROOT)/flow/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless given both; the platform's slow and fast Liberty are the defaults.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5.
export MAKE_TRACKS = $(TWINSAR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TWINSAR_ROOT)/flow/fastroute.tcl

# FILL
# Fillers only: no decap cells on this platform (a trap met on this machine).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
