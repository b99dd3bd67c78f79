# Orcip window counter, ORFS design configuration
ORCIP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ORCIP_ROOT := $(abspath $(ORCIP_FLOW)/..)
ORCIP_KIT_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = orcip_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ORCIP_ROOT)/rtl/orcip_counter.sv
export SDC_FILE = $(ORCIP_FLOW)/orcip_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# Repair sees the slow and the fast corner together. The Liberty is the kit's own, a newer
# release than the platform's copy, and synthesis maps with the typical one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ORCIP_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ORCIP_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(ORCIP_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(ORCIP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ORCIP_FLOW)/fastroute.tcl

# clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too: leaves of 8 sinks at most, and
# buffers 50 um apart. The clocks run at 4 MHz and less, so the smallest buffer serves: a buf_8
# spent seven times buf_1's energy an edge. Without -no_insertion_delay the tree padded every
# branch beside a clock gate with delay buffers (14 of them, 0.9 uW at the typical corner), and
# without -dont_use_dummy_load it loaded short branches with dummy buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 50 \
  -sink_clustering_size 8 -buf_list sg13g2_buf_1 -no_insertion_delay -dont_use_dummy_load

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
