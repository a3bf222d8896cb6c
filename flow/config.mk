# Kedrin decoder in the stock flow

export DESIGN_NAME = kd_decoder
export DESIGN_NICKNAME = kd_decoder
export PLATFORM = ihp-sg13g2

KD_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KD_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KD_FLOW_DIR)/../rtl/kd_decoder.sv
export SDC_FILE = $(KD_FLOW_DIR)/kd_decoder.sdc

# Corners
# The flow repairs at both corners, with the kit's own Liberty that the bench times.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KD_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KD_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair 0.1 ns past zero slack to cover the 5 % derate, which the flow does not apply
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Place a little looser than the platform's 0.65
# At 0.65 one Metal3 spacing violation held the detailed router until its 28th
# iteration (136 s); at 0.6 it is clean after 3.
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(KD_FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(KD_FLOW_DIR)/fastroute.tcl

# Filler only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
