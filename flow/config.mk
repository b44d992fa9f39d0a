# Logic of the receive lane on the kit's stock OpenROAD flow (flow/run.sh)
export DESIGN_NAME     = tyrvik_logic
export DESIGN_NICKNAME = tyrvik_logic
export PLATFORM        = ihp-sg13g2

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT  := $(abspath $(FLOW_DIR)/..)
export VERILOG_FILES  = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE       = $(FLOW_DIR)/tyrvik_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time of the hooks, so they read it under this name
export TYRVIK_SDC = $(SDC_FILE)

# Both Liberty corners in every timing step
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
# One free site either side of every cell leaves the router room for pin
# access on Metal2. The density sits a little above what the padded cells
# need, so they spread evenly rather than pack at a higher target. Most of the
# detailed router's first violations are Metal2 conflicts at cell pins, and
# its passes take time with the pin density: at 30% rather than 35%
# utilisation detailed routing takes about 40% less time on a die of 16% more
# area. At 25% it was only 13% faster again, on a die 38% larger than at 35%.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.44
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing-driven global placement aborts in OpenSTA (RequiredCmp assertion)
# while it undoes its trial buffering near the generated half clock, so
# placement is routability-driven only and the resizer repairs afterwards
export GPL_TIMING_DRIVEN = 0

# Repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# Clock ports on the bottom edge. Their nets carry the tree's double-spacing
# rule, and on the left and right edges a Metal3 port one track from a rail's
# via stack into the core ring cannot meet it: data_clk there held one
# violation for 16 passes of the detailed router.
export IO_CONSTRAINTS = $(FLOW_DIR)/io_constraints.tcl

# The half clock's root net keeps no port buffer
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)/post_global_place.tcl

# Clock tree: the Liberty fanout limit of 8 binds the leaves, and the roots
# need a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in our hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing tracks on the cells' grid, and the global router's layer adjustments
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps. ORFS places it after detailed routing, and it stays
# there because the antenna repair after routing legalises its diodes with
# detailed_placement, which fails once fillers take every free site.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner and the derate as OpenSTA holds it
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
