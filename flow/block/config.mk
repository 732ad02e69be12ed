# OpenROAD-flow-scripts design configuration of the tuffslice test block. Paths come from
# flow/Makefile (TUFF_ROOT, TUFF_BUILD, TUFF_VIEWS, TUFF_GDS, TUFF_FLOW, TUFF_CDL).
export DESIGN_NAME = tuff_slice
export DESIGN_NICKNAME = tuff_slice
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(TUFF_WORK)/platform

export VERILOG_FILES = $(TUFF_FLOW)/block/tuff_slice.v
export SDC_FILE = $(TUFF_FLOW)/block/tuff_slice.sdc

# The structure is the test: keep every instance as written. The Verilog is already a
# netlist of our cells (the readback bus rb has two three-state drivers, which Yosys's
# check rejects): it goes to OpenROAD as written, with no synthesis.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)

# Core: 10 of our 6.30 um rows of 124 sites (0.48 um); a margin of 11 sites and one row
# around it for the pins.
export DIE_AREA = 0 0 70.08 75.6
export CORE_AREA = 5.28 6.3 64.8 69.3
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# A fixed seed in every run (a run is repeatable): OpenROAD-flow-scripts hands OR_SEED to the detailed
# router as -or_seed (its scripts/detail_route.tcl), so two runs of the same sources route
# alike.
export OR_SEED = 1
