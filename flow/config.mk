export DESIGN_NAME = marxo_ctl
export DESIGN_NICKNAME = marxo_ctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MARXO_ROOT)/rtl/marxo_ctl.sv
export SDC_FILE = $(MARXO_ROOT)/flow/marxo_ctl.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The stock power grid's TopMetal1 straps need a core wider than about 55 um: at 45% the core was 53 um wide
# and the grid stopped with PDN-0185.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' grid, 0.48 um across and 0.42 um up on Metal1 to Metal5.
export MAKE_TRACKS = $(MARXO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MARXO_ROOT)/flow/fastroute.tcl

# Decap cells left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
