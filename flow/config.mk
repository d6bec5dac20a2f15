# ----------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for pincyc_seq
# ----------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME        = pincyc_seq
export DESIGN_NICKNAME    = pincyc_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/pincyc_seq.sv
export SDC_FILE           = $(FLOW_DIR)pincyc_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.45

# both corners repaired, with a hold margin
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Only CLK gets a clock tree. The phases reach their gates and registers as plain nets (the
# flow gives each falling-edge register its own inverter), because a tree balanced on the
# registers would delay the gated switch controls.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                            -distance_between_buffers 100 -clk_nets clk

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid and a layer adjustment of 0.3 cut the routing time
export MAKE_TRACKS        = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl
