# tuffslice test block through OpenROAD-flow-scripts, then the kit's own sign-off:
#   make -C flow block     place and route in build/flow, then run_drc.py (full deck, no
#                          density) and run_lvs.py on the merged GDS, STA at every corner;
#                          writes build/reports/block.md (`make reports` copies it into
#                          reports/); damaged copies must fail DRC and LVS.
# Variables: TUFF_VIEWS (folder of tuffslice_hv.lef and tuffslice_hv_<corner>.lib, default
# lib/), W (work folder, default build/flow), REPORT, FLOW_THREADS.
# FLOW_HOME (OpenROAD-flow-scripts' flow folder) comes from the environment.
# The kit's ihp-sg13g2 platform is copied into build/flow/platform at run time with our
# overrides appended (flow/platform/overrides.mk); nothing of the kit is committed.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
ifeq ($(strip $(FLOW_HOME)),)
ifneq ($(MAKECMDGOALS),clean)
$(error FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder (scripts/setup.sh checks it))
endif
endif
TUFF_ROOT := $(abspath ..)
TUFF_BUILD := $(TUFF_ROOT)/build
TUFF_FLOW := $(TUFF_ROOT)/flow
TUFF_VIEWS ?= $(TUFF_ROOT)/lib
TUFF_GDS := $(TUFF_BUILD)/gds
TUFF_CDL = $(W)/tuffslice.cdl
# OpenROAD threads: the block is small; more threads than free cores only spin (global
# placement took 180 s with 8 threads on a loaded 8-core machine, 1 s with 2).
FLOW_THREADS ?= 2
W ?= $(TUFF_BUILD)/flow
# -j1: ORFS's Makefile makes some .sdc files as side effects and fails under a parallel
# make (make check runs with -j).
ORFS = $(MAKE) -j1 --no-print-directory -C $(W) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(TUFF_FLOW)/block/config.mk \
	TUFF_ROOT=$(TUFF_ROOT) TUFF_BUILD=$(TUFF_BUILD) TUFF_WORK=$(W) TUFF_FLOW=$(TUFF_FLOW) TUFF_VIEWS=$(TUFF_VIEWS) \
	TUFF_GDS=$(TUFF_GDS) TUFF_CDL=$(TUFF_CDL) NUM_CORES=$(FLOW_THREADS) \
	TUFF_TAP_SPACING=$(TAP_SPACING) TUFF_RAIL_WIDTH=$(RAIL_WIDTH)
ROW_CFG := $(TUFF_ROOT)/tech/row.cfg
# The tap spacing (flow/platform/tapcell.tcl) and the rail width, from the row definition.
TAP_SPACING := $(shell awk '$$1=="tap_spacing_um"{print $$2}' $(ROW_CFG))
RAIL_WIDTH := $(shell awk '$$1=="rail_width_um"{print $$2}' $(ROW_CFG))
RESULT_REL := results/ihp-sg13g2/tuff_slice/base
RESULT := $(W)/$(RESULT_REL)

.PHONY: block platform clean
block: $(W)/block.ok

$(W)/platform/config.mk: $(TUFF_FLOW)/platform/overrides.mk $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk
	@rm -rf $(W)/platform && mkdir -p $(W)
	@cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(W)/platform
	@cat $(TUFF_FLOW)/platform/overrides.mk >> $(W)/platform/config.mk
	@echo "flow: platform copied to $(W)/platform with tuffslice overrides"
platform: $(W)/platform/config.mk

$(TUFF_CDL): $(wildcard $(TUFF_ROOT)/cells/*/*.spice)
	@mkdir -p $(@D)
	@python3 $(TUFF_ROOT)/checks/cdl.py --library $@

# The views folder the last run read: a change of TUFF_VIEWS starts the run again.
$(shell mkdir -p $(W); [ "$$(cat $(W)/views.txt 2>/dev/null)" = "$(abspath $(TUFF_VIEWS))" ] || echo "$(abspath $(TUFF_VIEWS))" > $(W)/views.txt)

# Before the run (cheap): the block's Verilog against the cell list, and the LEF against
# what the placer needs of multi-row cells, and its cell sizes against the GDS the run
# merges (flow/check_cells.py).
$(W)/source.ok: $(TUFF_FLOW)/block/tuff_slice.v $(TUFF_ROOT)/cells/cells.list $(TUFF_FLOW)/check_cells.py $(TUFF_VIEWS)/tuffslice_hv.lef $(W)/views.txt $(wildcard $(TUFF_GDS)/hv*.gds)
	@mkdir -p $(W)
	@python3 $(TUFF_FLOW)/check_cells.py source $< --self-test
	@python3 $(TUFF_FLOW)/check_cells.py lef $(TUFF_VIEWS)/tuffslice_hv.lef --gds-dir $(TUFF_GDS)
	@touch $@

# The views the flow reads: our LEF and one Liberty per corner of tech/corners.tsv.
CORNERS := $(shell awk '!/^\#/ && NF {print $$1}' $(TUFF_ROOT)/tech/corners.tsv)
VIEW_FILES := $(TUFF_VIEWS)/tuffslice_hv.lef $(CORNERS:%=$(TUFF_VIEWS)/tuffslice_hv_%.lib)
FLOW_SRC := $(wildcard $(TUFF_FLOW)/block/* $(TUFF_FLOW)/platform/* $(VIEW_FILES) $(TUFF_GDS)/hv*.gds) $(TUFF_ROOT)/tech/row.cfg

# One OpenROAD-flow-scripts run from the netlist to the merged GDS and the routed CDL; a
# failed run leaves no stamp (the next make starts again from scratch).
$(W)/orfs.ok: $(W)/source.ok $(W)/views.txt $(W)/platform/config.mk $(TUFF_CDL) $(FLOW_SRC)
	@for f in $(VIEW_FILES); do [ -f $$f ] || { echo "flow: error: view missing: $$f (the views come from make views)" >&2; exit 2; }; done
	@echo "flow: OpenROAD-flow-scripts on tuff_slice ($(FLOW_THREADS) threads), log $(W)/orfs.log"
	@rm -f $@ && rm -rf $(W)/results $(W)/logs $(W)/reports $(W)/objects
	@start=$$(date +%s); $(ORFS) finish $(RESULT_REL)/6_final.cdl > $(W)/orfs.log 2>&1 || { tail -n 30 $(W)/orfs.log; echo "flow: FAILED (see $(W)/orfs.log)"; exit 1; }; \
	  echo $$(( $$(date +%s) - start )) > $(W)/orfs.seconds
	@echo "flow: routed and merged in $$(cat $(W)/orfs.seconds) s: $(RESULT)/6_final.gds"
	@touch $@

# Sign-off (cells, the kit's DRC and LVS, STA at every corner, picture, the report),
# then the proof that it can fail: damaged copies of the GDS must fail DRC and LVS (the wires
# damaged are named in tests/cases/damage/block.tsv).
REPORT ?= $(TUFF_BUILD)/reports/block.md
$(W)/block.ok: $(W)/orfs.ok $(W)/views.txt $(TUFF_FLOW)/signoff.py $(TUFF_FLOW)/check_cells.py $(TUFF_FLOW)/damage.py \
		$(TUFF_ROOT)/tests/cases/damage/block.tsv
	@rm -f $@
	@python3 $(TUFF_FLOW)/signoff.py --result $(RESULT) --work $(W) --views $(TUFF_VIEWS) --report $(REPORT) | tee $(W)/verdict.tmp
	@python3 $(TUFF_FLOW)/damage.py --result $(RESULT) --work $(W) | tee -a $(W)/verdict.tmp
	@mv $(W)/verdict.tmp $(W)/verdict.txt
	@touch $@

clean:
	rm -rf $(W)
