# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of one sequencer block
# ---------------------------------------------------------------------------
# BLOCK is seq_switched or seq_always_on; SUPPLY and PDN_TCL come from run.sh.
SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Design
export DESIGN_NAME        = $(BLOCK)
export DESIGN_NICKNAME    = $(BLOCK)
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/$(BLOCK).sv
export SDC_FILE           = $(SEQ_ROOT)/flow/$(BLOCK).sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The platform's TopMetal straps need a core some 60 um wide, so both blocks
# get the same 80 um core, which the always-on block fills only sparsely.
export DIE_AREA           = 0 0 115 115
export CORE_AREA          = 17.5 17.5 97.5 97.5
export PLACE_DENSITY      = 0.60
export PWR_NETS_VOLTAGES  = $(SUPPLY) 1.2

# Corners
# The stock flow repairs only one corner unless both are loaded. Hold is
# repaired to 100 ps, which covers the gap to sign-off's own timing.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are clustered by
# 8 at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays count from the built tree's mean arrival, so the flow's own
# repair after the tree is skipped and post_cts.tcl reads the SDC again first.
# FLOW_SDC carries the path because the flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQ_ROOT)/flow/post_cts.tcl
export FLOW_SDC           = $(SDC_FILE)

# Routing
# The platform's tracks miss the cells' grid (0.48 um sites, 0.42 um rows).
export MAKE_TRACKS        = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQ_ROOT)/flow/fastroute.tcl

# Fill comes after detailed routing, where decap cells are not clean, so
# only plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(SEQ_ROOT)/flow/corner_slack.tcl
export NUM_CORES          = 2
