# trim_sar through the stock ORFS flow on IHP SG13G2
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DESIGN_DIR)/../rtl/trim_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/trim_sar.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Pins stay off the left and right edges, where the ring's via stacks on every rail left a
# stubborn Metal3 spacing error next to a pin.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# repair at both corners, with some hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 applies to the clock tree as well. At 100 um the root
# buffer drove all 16 leaf buffers, so the buffer distance is kept short.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing grid matched to the cell pitches
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
