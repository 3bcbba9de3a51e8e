# ORFS design config of the ODDS routed test block; FLOW_HOME is /opt/orfs/flow.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ODDS_HOME ?= $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = odds_block
export DESIGN_NICKNAME = odds_block
export PLATFORM = ihp-sg13g2

# netlist as written, no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/odds_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# ODDS views
ODDS_TYP_LIB ?= $(ODDS_HOME)/lib/odds_tt_1p20V_25C.lib
ODDS_SLOW_LIB ?= $(ODDS_HOME)/lib/odds_ss_1p08V_125C.lib
# row cells only: the detector's GDS holds its own copies of the slices, which would clash by name
ODDS_BLOCKS := odds_detector_%
ODDS_LEFS ?= $(sort $(filter-out $(ODDS_HOME)/lef/$(ODDS_BLOCKS).lef,$(wildcard $(ODDS_HOME)/lef/*.lef)))
export ADDITIONAL_LEFS = $(ODDS_LEFS)
export ADDITIONAL_GDS = $(sort $(filter-out $(ODDS_HOME)/build/gds/$(ODDS_BLOCKS).gds,$(wildcard $(ODDS_HOME)/build/gds/*.gds)))
export ADDITIONAL_TYP_LIBS = $(ODDS_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(ODDS_SLOW_LIB)

# floorplan
export DIE_AREA = 0 0 30.72 30.24
export CORE_AREA = 4.80 3.78 25.92 26.46
export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_slices.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/test_supply.tcl

# test-supply row, counted from the bottom, and the centre of the VDDT stripe over it (um)
export TEST_SUPPLY_ROW = 2
export TEST_SUPPLY_X = 15.60

# placement
export PLACE_DENSITY = 0.45
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/padding.tcl
