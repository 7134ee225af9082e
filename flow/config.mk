# miyodac_decoder on sg13g2_stdcell through the stock flow

export DESIGN_NAME = miyodac_decoder
export DESIGN_NICKNAME = miyodac_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/miyodac_decoder.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the library
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Every code pin and clk must go straight into its NAND or NOR, because a
# buffer there keeps switching in power-down.
export DONT_BUFFER_PORTS = 1

# Plain fill only. The decap cells leak by gate tunnelling, and the routed
# netlist that the power-down bench simulates leaves fill cells out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# floorplan with a supply grid of our own
export CORE_UTILIZATION = 40
export CORE_MARGIN = 8
export PLACE_DENSITY = 0.6
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl

# The fanout limit of 8 binds the register clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

export OR_SEED = 7
export NUM_CORES ?= 2
