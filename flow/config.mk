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
# The Liberty's fanout limit of 8 holds on the clock nets too. With buffers 100 um apart the
# root buffer of clk drove 16 leaf buffers; at 50 um the tree gets a level between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
