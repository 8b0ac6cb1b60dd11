# Sequencer on sg13g2_stdcell through the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/sar_channel.sv $(RTL_DIR)/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cell grid, so they are rebuilt on the cells' pitches.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# antennas and slack by corner of the finished design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
