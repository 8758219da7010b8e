export DESIGN_NAME = quota_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../../rtl/quota_seq.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING REPAIR
# Repair runs at the slow and fast Liberty corners together, not at the typical one alone.
# Hold is repaired to 0.1 ns, because the flow's two-corner session and the one-corner
# check of flow/run.sh can differ by a few ps.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ROUTING
# flow/run.sh writes tracks at the site width (0.48 um) and a ninth of the row (0.42 um) on
# Metal1 to Metal5. The platform's pitches divide neither, and with them the flow took twice
# the CPU time, most of it in pin access. An empty FASTROUTE_TCL lets ROUTING_LAYER_ADJUSTMENT
# replace the platform's adjustment of 0.05.
export MAKE_TRACKS              = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks
# and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILLERS
# The platform's decap cells are left out: they carry Metal1 across the cell, and the flow
# places fillers after detailed routing, beside the router's own Metal1.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
