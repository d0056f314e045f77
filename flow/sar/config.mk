SAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAR_ROOT := $(abspath $(SAR_FLOW)/../..)

export DESIGN_NAME = bq_sar
export DESIGN_NICKNAME = bq_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAR_ROOT)/rtl/bq_sar.sv
export SDC_FILE = $(SAR_FLOW)/constraint.sdc

# repair at both Liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment, cut the routing time
export MAKE_TRACKS = $(SAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl

# fillers only, without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
