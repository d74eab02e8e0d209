# SAR controller in the stock OpenROAD flow
export DESIGN_NAME     = sar_controller
export DESIGN_NICKNAME = sar_controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_controller.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sar_controller.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both Liberty corners that sign-off times
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fix the core at 75 um, wide enough for one TopMetal1 strap of the platform's
# grid beside its rings; 72 cells fill a quarter of it.
export DIE_AREA      = 0 0 115.68 115.92
export CORE_AREA     = 20.16 20.16 95.52 95.76
export PLACE_DENSITY = 0.5

# Buffer the outputs alone. CMP arrives late in the half period, and an input
# buffer would add a stage to its path.
export BUFFER_PORTS_ARGS = -outputs

# the Liberty fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Place plain fillers, no decaps, ahead of detailed routing so that the router
# sees them; the stock fill step after routing is left empty.
export FILL_CELLS           =
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill_before_route.tcl
