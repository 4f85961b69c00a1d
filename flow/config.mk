export DESIGN_NAME     = putax_seq
export DESIGN_NICKNAME = putax_seq
export PLATFORM        = ihp-sg13g2

export PUTAX_FLOW      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(PUTAX_FLOW)../rtl/putax_seq.sv
export SDC_FILE        = $(PUTAX_FLOW)putax_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing is repaired at both ends at once, not at the typical corner alone.
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# Liberty caps every pin at a fanout of 8, the clock pins included. The tree
# is built on the free-running clock alone, and each clock gate drives its few
# flops directly. Delay buffers and dummy loads that would match the gates'
# insertion delay are left out, because each of them toggles on every edge,
# so hold is repaired on the data paths instead. Buffers of size 1 carry the
# twelve sinks that remain at 500 MHz. CTS_ARGS replaces the flow's own
# arguments, so the cluster size and buffer distance are given here too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 \
                  -clk_nets clk -no_insertion_delay -dont_use_dummy_load

# ROUTING
# The platform's own tracks are off the cell grid, so routing is slow there.
export MAKE_TRACKS     = $(PUTAX_FLOW)make_tracks.tcl
export FASTROUTE_TCL   = $(PUTAX_FLOW)fastroute.tcl
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED         = 42
