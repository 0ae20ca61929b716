# vref_tac on the stock ORFS flow for ihp-sg13g2

export DESIGN_NAME = vref_tac
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAC_ROOT)/rtl/vref_tac.sv
export SDC_FILE = $(TAC_ROOT)/flow/vref_tac.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# timing at both Liberty corners of the kit
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' grid
export MAKE_TRACKS = $(TAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells left out of the fill, which is clean without them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
