# pzcal in the stock flow, read by flow/run.sh

export DESIGN_NAME     = pzcal
export DESIGN_NICKNAME = pzcal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(PZCAL_ROOT)/rtl/pzcal.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(PZCAL_ROOT)/flow/pzcal.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid on the cells' pitch, which routes in a third of the time
export MAKE_TRACKS   = $(PZCAL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PZCAL_ROOT)/flow/fastroute.tcl

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
