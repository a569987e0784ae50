# GILFI logic, settings shared by both blocks

GILFI_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GILFI_ROOT := $(abspath $(GILFI_FLOW)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners, from the PDK's own views, which sign-off reads too
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Floorplan and routing grid
# The platform's tracks miss the cells' 0.48 um by 0.42 um grid, so they are made again here.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(GILFI_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(GILFI_FLOW)/fastroute.tcl
export PDN_TCL = $(GILFI_FLOW)/pdn.tcl
export CORE_MARGIN = 4

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree without dummy loads: their outputs drive no net, so they carry no parasitics and
# the annotation check of the slack runs stops on them. The list repeats the flow's own arguments.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fillers without decaps, which leave the detailed routing clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
