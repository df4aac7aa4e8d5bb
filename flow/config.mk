# pll_logic in the stock flow

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(filter-out %/loop_cosim.sv,$(wildcard $(LOGIC_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to 0.15 ns above zero, because routing moves the estimates by tens of ps
export SETUP_SLACK_MARGIN = 0.15

# Floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.7
export TNS_END_PERCENT = 100

# Repair after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# Tree within the kit's fanout of 8
# Build it from buf_8 and smaller. The inferred tree used buf_16 throughout, which costs clock
# power and area that a cluster of 8 sinks does not need.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_4 sg13g2_buf_2

# Tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# Fill without decap cells, which break detailed routing here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal density fill to the kit's filler rules, over the core and then the margin. The platform's
# own rules keep 1 um from every wire and leave Metal1 to Metal4 below the 35 % density minimum.
export USE_FILL = 1
override export FILL_CONFIG = $(LOGIC_ROOT)/flow/fill.json
export POST_DENSITY_FILL_TCL = $(LOGIC_ROOT)/flow/margin_fill.tcl

# Slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/corner_report.tcl
