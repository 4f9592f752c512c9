# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for nwr_regs
# ---------------------------------------------------------------------------

NWR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = nwr_regs
export DESIGN_NICKNAME = nwr_regs
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NWR_FLOW_DIR)/../rtl/nwr_regs.sv
export SDC_FILE      = $(NWR_FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

# the power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA      = 0 0 190 190
export CORE_AREA     = 20 20 170 170
export PLACE_DENSITY = 0.55

# decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# Clock tree and routing
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds for clock buffers too. Clusters of 8
# keep the leaves within it, and buffers every 50 um keep the root within it
# (at 100 um the root of sclk drove 16). Timing repair after the tree stops
# with ODB-0445 unless the tree is built without non-default rules, so the
# whole argument list is given here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size 8 -distance_between_buffers 50 \
                  -apply_ndr none

# the platform's tracks miss the cell grid, see make_tracks.tcl
export MAKE_TRACKS   = $(NWR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NWR_FLOW_DIR)/fastroute.tcl

export OR_SEED = 7
