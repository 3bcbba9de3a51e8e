# Routed test block, included from the top Makefile; runs OpenROAD-flow-scripts into build/block.
BLOCK_FLOW ?= $(or $(FLOW_HOME),/opt/orfs/flow)
BLOCK_THREADS ?= 4
BLOCK_TYP_LIB ?= lib/odds_tt_1p20V_25C.lib
BLOCK_SLOW_LIB ?= lib/odds_ss_1p08V_125C.lib
BLOCK_LEFS ?= $(filter-out lef/odds_detector_%.lef,$(wildcard lef/*.lef))
BLOCK_WORK := build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/odds_block/base
BLOCK_SOURCES := block/config.mk block/odds_block.v block/constraint.sdc $(wildcard block/*.tcl)

.PHONY: block

block: build/block/6_final.odb build/block/6_final.gds

# ORFS does not track our hook scripts, so every run starts from an empty work folder to avoid stale stages
build/block/6_final.odb build/block/6_final.gds &: build/gds/.done $(BLOCK_TYP_LIB) $(BLOCK_SLOW_LIB) $(BLOCK_SOURCES) $(BLOCK_LEFS)
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	$(call TIMED,block)$(MAKE) -C $(BLOCK_FLOW) --no-print-directory \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
		ODDS_HOME=$(CURDIR) \
		ODDS_LEFS="$(abspath $(BLOCK_LEFS))" \
		ODDS_TYP_LIB=$(abspath $(BLOCK_TYP_LIB)) \
		ODDS_SLOW_LIB=$(abspath $(BLOCK_SLOW_LIB)) \
		NUM_CORES=$(BLOCK_THREADS) \
		finish
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds
