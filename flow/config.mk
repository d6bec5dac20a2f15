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

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid and a layer adjustment of 0.3 cut the routing time
export MAKE_TRACKS        = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl
