# ssadc8_ctrl on the stock ihp-sg13g2 flow, read from the run folder's copy (DESIGN_DIR)
export DESIGN_NAME     = ssadc8_ctrl
export DESIGN_NICKNAME = ssadc8_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/ssadc8_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

# The cells' fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# At 50 MHz a buf_1 drives a cluster's clock pins in time, and leaks 6 nA at fast and 85 C against
# 21 nA for the buf_4 that the flow picks on its own, which sets the macro's power-down current.
export CTS_BUF_LIST     = sg13g2_buf_1

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fillers go in ahead of detailed routing, so its violation count covers them. No decap cells.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill_before_route.tcl
