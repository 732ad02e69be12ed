# tuffslice: soft-error-hardened 3.3 V cells for IHP SG13G2.
#
#   make         set up what is missing, build the generator, generate every cell and view
#   make check   every test (unit tests, the kit's DRC and LVS, XOR against the kit cells);
#                its reports go to build/reports/ (`make reports` copies them into reports/)
#
# Everything generated goes to build/ (never committed). PDK_ROOT, PYTHON_EXE and FLOW_HOME
# come from the environment (scripts/setup.sh names any that is missing).
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DEFAULT_GOAL := all
export PDK_ROOT
B := build
NPROC := $(shell nproc)
PY := python3
GEN := $(B)/cmake/tuffgen
CELLS := $(shell awk '!/^\#/ && NF {print $$1}' cells/cells.list)
SHIPPED := $(shell awk '!/^\#/ && NF && $$5 == "yes" {print $$1}' cells/cells.list)
CORNERS := $(shell awk '!/^\#/ && NF {print $$1}' tech/corners.tsv)
CELL_SRC := $(shell find cells tech -type f)
CXX_SRC := $(shell find src tests/unit -type f) CMakeLists.txt

.PHONY: all setup gen gen-bench slice reports release ci-bench check-selftest slice-bench views datasheet char check check-all unit drc lvs xor lefpins fresh damage report clean pex sim figures table3 \
	libchar libchar-full libindep leakage sta specify model block seu seu-check pairs topology slice-check badinput mutants

all: setup
	@$(MAKE) --no-print-directory SETUP_RAN=1 gen slice $(B)/views/libviews.ok $(B)/views/datasheet/pictures.ok

# ---------------------------------------------------------------- set-up and build
# Every run of make and make check: install what is missing, name what cannot be installed
# (a kit or tool that went away since the last build too). No stamp: it is quick; the
# sub-makes of `all` and `check` are told it ran (SETUP_RAN=1).
setup:
	@$(if $(SETUP_RAN),true,scripts/setup.sh)

$(B)/cmake/Makefile: CMakeLists.txt | setup
	@cmake -S . -B $(B)/cmake -Wno-dev -DCMAKE_BUILD_TYPE=Release >/dev/null

$(GEN): $(B)/cmake/Makefile $(CXX_SRC)
	@cmake --build $(B)/cmake -j $(NPROC) -- --no-print-directory >/dev/null
	@echo "built the generator and its unit tests"

$(B)/gds/cells.tsv: $(GEN) $(CELL_SRC)
	@$(GEN) --out $(B) | tee $(B)/tuffgen.log

gen: $(B)/gds/cells.tsv
# gen-bench: the generator's time as a benchmark, nothing decided (its gate is a count, the
# router's expansions: tests/unit/gen_budget.py): every cell, and the synthetic hvbig_syn,
# GEN_BENCH_RUNS runs each, min / median / max of its own clock and of its CPU time.
GEN_BENCH_RUNS := 7
gen-bench: $(GEN)
	@$(PY) tests/unit/gen_budget.py $(GEN) . --bench $(GEN_BENCH_RUNS)

# Slices: every slice of slices/slices.list tiled and routed by the generator
# (src/tile, src/route): $(B)/slice/<slice>.gds, the two slices abutted <slice>_abut.gds,
# its figures <slice>.tsv. Their checks: "Slices" below, among them the pair check's
# planted fault <slice>_nopair.gds (routed without the pair constraint by a copy of the
# source with tests/slice/nopair.patch applied, built apart: tests/slice/build_nopair.sh).
SLICES := $(shell awk '!/^\#/ && NF {print $$1}' slices/slices.list)
SLICE_INPUTS := $(shell find slices -type f)
$(B)/slice/%.gds: $(GEN) $(CELL_SRC) $(SLICE_INPUTS)
	@mkdir -p $(@D)
	@$(GEN) --out $(B) --slice $* > $(B)/slice/$*.gen.txt || { cat $(B)/slice/$*.gen.txt; exit 1; }
	@grep -E "^(tiler|router):" $(B)/slice/$*.gen.txt
$(B)/slice/%_abut.gds: $(B)/slice/%.gds ;
$(B)/slice/%.tsv: $(B)/slice/%.gds ;
# written beside the slice by the same run: kept, not removed as intermediates when only a
# check asked for them
.SECONDARY: $(SLICES:%=$(B)/slice/%_abut.gds) $(SLICES:%=$(B)/slice/%.tsv) $(SLICES:%=$(B)/slice/%_nopair.gds)
$(B)/slice/%_nopair.gds: tests/slice/build_nopair.sh tests/slice/nopair.patch $(CXX_SRC) $(CELL_SRC) $(SLICE_INPUTS) | setup
	@tests/slice/build_nopair.sh $* $(B)
$(B)/slice/%.png: $(B)/slice/%.gds bench/char/pictures.py
	@$(PY) bench/char/pictures.py --gds $< --out-dir $(B)/slice --px 25
slice: gen $(SLICES:%=$(B)/slice/%.gds) $(SLICES:%=$(B)/slice/%.png)
# The slice report (checks/slice_report.py) is written by make check into build/reports/;
# `make reports` copies it into reports/. slice-bench: the router's time as a benchmark (the
# generator run SLICE_BENCH_RUNS times per slice, its own clock), which the report quotes
# when present.
SLICE_BENCH_RUNS := 7
slice-bench: slice
	@for s in $(SLICES); do rm -f $(B)/slice/$$s.bench.tsv; \
	  for i in $$(seq $(SLICE_BENCH_RUNS)); do $(GEN) --out $(B)/slice-bench --slice $$s | \
	    awk '/^router:/ { for (i = 1; i <= NF; i++) if ($$i == "ms") print $$(i - 1) }' >> $(B)/slice/$$s.bench.tsv; done; \
	  echo "slice-bench $$s: route ms $$(sort -n $(B)/slice/$$s.bench.tsv | tr '\n' ' ')"; done

# Views: written into build/views by the build; `make views` installs them into lib/, the
# committed copies. The LEF comes from the generator. The Liberty files and the timed Verilog
# (bench/char, see its README) are re-written cheaply from today's sources (cell list,
# models, LEF, corners) with the numbers of build/char/data where `make char` measured them,
# else read back from lib/: make check's `fresh` proves that lib/ follows from its own numbers
# and today's sources (structure, derived entries), and `libchar` compares the numbers with
# simulation. `make char` measures everything again (every shipped cell x every corner,
# ngspice on the extracted netlists, with the setup/hold and pulse-width searches): hours,
# not part of make check.
LIBS := $(CORNERS:%=tuffslice_hv_%.lib)
VIEWS := tuffslice_hv.lef $(LIBS) tuffslice_hv.v tuffslice_hv_datasheet.md
CHAR_SRC := $(wildcard bench/char/*.py) bench/spice.py checks/kit.py
SHIPPED_PEX := $(SHIPPED:%=$(B)/check/pex/%.ok)

$(B)/views/libviews.ok: $(B)/gds/cells.tsv $(CELL_SRC) $(CHAR_SRC) $(wildcard lib/tuffslice_hv_*.lib) \
		$(wildcard $(B)/char/data/*/*.json)
	@$(PY) bench/char/liberty.py view $(CORNERS)
	@$(PY) bench/char/verilog.py
	@$(PY) bench/char/datasheet.py
	@touch $@

# The datasheet's layout pictures (build/views/datasheet/<cell>.png, not committed).
$(B)/views/datasheet/pictures.ok: $(B)/gds/cells.tsv bench/char/pictures.py
	@$(PY) bench/char/pictures.py > $(B)/views/pictures.log
	@echo "pictures: $$(grep -c png $(B)/views/pictures.log) cells drawn into $(B)/views/datasheet"
	@touch $@
datasheet: $(B)/views/libviews.ok $(B)/views/datasheet/pictures.ok

views: gen $(B)/views/libviews.ok
	@mkdir -p lib
	@for v in $(VIEWS); do cp $(B)/views/$$v lib/$$v.tmp && mv lib/$$v.tmp lib/$$v; echo "installed lib/$$v"; done

char: gen $(SHIPPED_PEX)
	@$(PY) bench/char/char.py --jobs $(NPROC)
	@$(PY) bench/char/verilog.py
	@$(PY) bench/char/datasheet.py
	@touch $(B)/views/libviews.ok
	@echo "char: done; make views installs the Liberty and Verilog views into lib/"

# ---------------------------------------------------------------- checks
# Each check leaves its one-line verdict in build/check/<kind>/<cell>.txt and, when it
# passed, a .ok stamp; build/reports/cells.md is written from those lines.
# $(call CHECK_LOG,command[,filter]): the command's output (stdout and stderr) goes to
# <stamp>.log; the old verdict is removed first and the new one written only from a finished
# run, through a .tmp renamed: when it passed, the log through the filter (default: its last
# line), printed; when it failed, the whole log is printed and its last non-blank line (the
# failed verdict, or the error that stopped the check) is the verdict.
CHECK_LOG = @mkdir -p $(@D); rm -f $(@:.ok=.txt); \
	if ( $(1) ) > $(@:.ok=.log) 2>&1; then $(or $(2),tail -n 1) < $(@:.ok=.log) > $(@:.ok=.txt).tmp; \
	else cat $(@:.ok=.log); awk 'NF { l = $$0 } END { if (l != "") print l }' $(@:.ok=.log) > $(@:.ok=.txt).tmp; \
	  mv $(@:.ok=.txt).tmp $(@:.ok=.txt); exit 1; fi; \
	mv $(@:.ok=.txt).tmp $(@:.ok=.txt); cat $(@:.ok=.txt); touch $@
DRC_OK := $(B)/check/drc/contexts.ok $(CELLS:%=$(B)/check/drc/%.ok) $(B)/check/drc/abut_array.ok
LVS_OK := $(CELLS:%=$(B)/check/lvs/%.ok)

$(B)/check/drc/abut_array.ok: $(B)/gds/cells.tsv
	$(call CHECK_LOG,$(PY) checks/drc.py $(B)/gds/abut_array.gds --run-dir $(B)/drc_runs/abut_array)

# Every cell's context in one run of the kit's deck (checks/drc_cells.py: the contexts side by
# side, each violation given to its context; its self-test first: a narrow Metal1 square inside
# one of three contexts must be that cell's alone, one in the gap must stop the run), then one
# stamp per cell from its verdict.
$(B)/check/drc/contexts.ok: $(B)/gds/cells.tsv checks/drc_cells.py checks/drc.py
	$(call CHECK_LOG,$(PY) checks/drc_cells.py $(CELLS) --out $(B)/drc_runs/contexts --self-test,cat)

$(B)/check/drc/%.ok: $(B)/check/drc/contexts.ok
	$(call CHECK_LOG,cat $(B)/drc_runs/contexts/$*.txt && grep -q '^drc $*: clean ' $(B)/drc_runs/contexts/$*.txt)

$(B)/check/lvs/%.ok: $(B)/gds/cells.tsv
	$(call CHECK_LOG,$(PY) checks/lvs.py $* --run-dir $(B)/lvs/$*)

$(B)/check/xor.ok: $(B)/gds/cells.tsv
	$(call CHECK_LOG,$(PY) checks/xor_kit.py --self-test $(CELLS:%=$(B)/gds/%.gds),cat)

# Node pairs (cells/<family>/pairs) measured on the GDS with klayout.db, independently of
# the generator's own check; the self-test first proves the check fails on the damaged
# cases of tests/cases/pairs/. Figures into build/pairs.tsv -> build/reports/cells.md.
$(B)/check/pairs.ok: $(B)/gds/cells.tsv checks/pair_spacing.py $(wildcard tests/cases/pairs/*)
	$(call CHECK_LOG,$(PY) checks/pair_spacing.py --self-test --tsv $(B)/pairs.tsv)

$(B)/check/unit.ok: $(GEN) $(shell find tests/cases/big -type f)
	$(call CHECK_LOG,ctest --test-dir $(B)/cmake --output-on-failure,tail -n 3)

# The mutant inventory (tests/mutants/run.py, tables tests/mutants/*.tsv): every least, greatest
# or closest choice and every gate's limit of the product's Python damaged in a copy of the
# repository (min and max exchanged, a limit moved two steps either way, a side, an item or a
# term of a verdict dropped), each caught by its fast test on made-up inputs; every min( and
# max( of the product covered by a row, every limit of tech/spec.tsv moved both ways; the
# runner refuses the bad tables of tests/cases/mutants/.
MUTANT_SRC := $(shell git ls-files '*.py' 2>/dev/null) $(wildcard tests/mutants/* tests/cases/mutants/*) tech/spec.tsv
$(B)/check/mutants.ok: $(MUTANT_SRC)
	$(call CHECK_LOG,$(PY) tests/mutants/run.py --self-test --jobs $(NPROC),tail -n 1)

$(B)/check/lefpins.ok: $(B)/gds/cells.tsv
	$(call CHECK_LOG,$(PY) checks/lef_pins.py $(B)/views/tuffslice_hv.lef --self-test,cat)

$(B)/check/fresh.ok: $(B)/gds/cells.tsv $(B)/views/libviews.ok $(VIEWS:%=lib/%)
	$(call CHECK_LOG,for v in $(VIEWS); do \
	  case $$v in (*.lef) how="";; (*) how=" from the numbers of lib/ (libchar checks them)";; esac; \
	  if cmp -s lib/$$v $(B)/views/$$v; then echo "fresh $$v: lib/ equals the view make writes$$how"; \
	  else echo "fresh $$v: STALE (lib/$$v differs from $(B)/views/$$v; run make views)"; exit 1; fi; done,cat)

# Post-layout: Magic extraction of every cell context with R and C, netgen LVS
# against the schematic context (checks/pex.py), the planted-fault test of that check and
# of the functional bench (tests/pex/test_faults.py), and the functional proof on the
# extracted netlists against the Verilog models (bench/func.py, every corner of tech/corners.tsv).
# The figures beside the kit's 1.2 V cells (bench/figures.py -> build/figures.md, merged
# into build/reports/cells.md by checks/report.py).
PEX_OK := $(CELLS:%=$(B)/check/pex/%.ok) $(B)/check/pex/faults.ok $(B)/check/pex/canonical.ok
SIM_OK := $(CELLS:%=$(B)/check/sim/%.ok)

$(B)/check/pex/faults.ok: $(B)/gds/cells.tsv tests/pex/test_faults.py
	$(call CHECK_LOG,$(PY) tests/pex/test_faults.py --jobs 2)

# the published extractions are in one form whatever names and order Magic gave them
$(B)/check/pex/canonical.ok: $(B)/check/pex/hvdff_rh1.ok $(B)/check/pex/hvinv_x1.ok tests/pex/test_canonical.py checks/pex.py checks/magic_extract.tcl
	$(call CHECK_LOG,$(PY) tests/pex/test_canonical.py hvdff_rh1 hvinv_x1)

$(B)/check/pex/%.ok: $(B)/gds/cells.tsv
	$(call CHECK_LOG,$(PY) checks/pex.py $* --run-dir $(B)/pex/run/$*)

$(B)/check/sim/%.ok: $(B)/check/pex/%.ok bench/func.py tech/corners.tsv tech/spec.tsv
	@mkdir -p $(@D)
	@$(PY) bench/func.py $* --jobs 1 --verdict $(@:.ok=.txt)
	@touch $@

# That the functional proofs ran at every corner of tech/corners.tsv, and that one failing
# corner fails a verdict (tests/pex/test_corners.py).
$(B)/check/corners.ok: $(SIM_OK) $(foreach s,$(SLICES),$(CORNERS:%=$(B)/check/slice/sim/$(s)_%.ok)) tests/pex/test_corners.py
	$(call CHECK_LOG,$(PY) tests/pex/test_corners.py --verdicts)

pex: $(PEX_OK)
sim: $(SIM_OK)
$(B)/check/figures.ok: $(CELLS:%=$(B)/check/pex/%.ok) bench/figures.py bench/func.py tech/spec.tsv
	$(call CHECK_LOG,$(PY) bench/figures.py --jobs $(NPROC))
figures: $(B)/check/figures.ok

# The paper's Table 3 for our flip-flops (bench/table3.py -> build/table3.md -> build/reports/cells.md).
FFS := $(filter hvdff_%,$(CELLS))
$(B)/check/table3.ok: $(FFS:%=$(B)/check/pex/%.ok) bench/table3.py
	$(call CHECK_LOG,$(PY) bench/table3.py,cat)
table3: $(B)/check/table3.ok

# Library views: the numbers of lib/ against simulation (checks/libchar.py, plan `check`:
# what it re-simulates and what it leaves out is its PLANS table and the README's), with the
# test of its verdict on made-up numbers (tests/views/test_libchar.py) and the known-answer
# damage of tests/fixtures/c-r1-lib-damage (tests/views/test_libdamage.py, on the results of
# that run); `make libchar-full` runs the plan `full` (every number of every cell and corner,
# build/check/libchar_full). OpenSTA reads every Liberty file with a netlist of every shipped
# cell (checks/sta.py); Icarus runs the timed Verilog (tests/views/test_specify.py).
$(B)/check/libchar.ok: $(SHIPPED_PEX) $(LIBS:%=lib/%) checks/libchar.py $(CHAR_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) checks/libchar.py --plan check --jobs $(NPROC))

$(B)/check/libchar_judge.ok: tests/views/test_libchar.py tests/views/tally.py checks/libchar.py $(CHAR_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) tests/views/test_libchar.py)

$(B)/check/libdamage.ok: $(B)/check/libchar.ok tests/views/test_libdamage.py $(wildcard tests/fixtures/c-r1-lib-damage/*)
	$(call CHECK_LOG,$(PY) tests/views/test_libdamage.py)

# The known-answer pin capacitances of tests/fixtures/c-r1-lib-pincap (a copy of the shared
# case) against lib/, and the characteriser's worst-state reductions on made-up numbers
# (tests/views/test_worst_state.py).
$(B)/check/pincap_case.ok: tests/views/test_pincap_case.py $(wildcard tests/fixtures/c-r1-lib-pincap/*) $(LIBS:%=lib/%) tech/spec.tsv $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/views/test_pincap_case.py)

$(B)/check/worst_state.ok: lib/tuffslice_hv.lef tests/views/test_worst_state.py tests/views/tally.py bench/figures.py $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/views/test_worst_state.py)

# The Liberty against benches written apart from the characteriser (their own decks and
# measurements, to the conventions bench/char/README.md states): checks/libindep.py (delay,
# transition and energy tables at three points, hidden power at tt; pin capacitances at
# every corner) and checks/libindep_seq.py (setup/hold at one table point and the minimum
# pulse widths at tt; leakage at every corner), each with the test of its verdict on
# made-up numbers and on damaged copies of its run's results.
$(B)/check/libindep.ok: $(SHIPPED_PEX) $(LIBS:%=lib/%) checks/libindep.py bench/func.py $(CHAR_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) checks/libindep.py --jobs $(NPROC))

$(B)/check/libindep_judge.ok: $(B)/check/libindep.ok tests/views/test_libindep.py tests/views/tally.py tech/spec.tsv
	$(call CHECK_LOG,$(PY) tests/views/test_libindep.py)

$(B)/check/libindep_seq.ok: $(SHIPPED_PEX) $(LIBS:%=lib/%) checks/libindep_seq.py bench/func.py $(CHAR_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) checks/libindep_seq.py --corner tt --jobs $(NPROC) && \
	  $(PY) checks/libindep_seq.py --corner ss --kind leakage --jobs $(NPROC) && \
	  $(PY) checks/libindep_seq.py --corner ff --kind leakage --jobs $(NPROC),grep "^libindep_seq lib/")

$(B)/check/libindep_seq_judge.ok: $(B)/check/libindep_seq.ok tests/views/test_libindep_seq.py tests/views/tally.py tech/spec.tsv
	$(call CHECK_LOG,$(PY) tests/views/test_libindep_seq.py)

libchar-full: $(SHIPPED_PEX)
	@$(PY) checks/libchar.py --plan full --jobs $(NPROC) --out $(B)/check/libchar_full

$(B)/check/sta.ok: $(B)/gds/cells.tsv $(LIBS:%=lib/%) checks/sta.py tests/cases/sta/tuffslice_sta.v $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) checks/sta.py)

$(B)/check/specify.ok: $(B)/gds/cells.tsv lib/tuffslice_hv.v tests/views/test_specify.py $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/views/test_specify.py)

$(B)/check/model.ok: tests/views/test_model.py $(wildcard tests/cases/views/*.v) $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/views/test_model.py,cat)

# The leakage benches (tests/views/test_leakage.py): the DC netlist of an extraction and the
# statement of a leakage figure, on a test case and on two real extractions.
$(B)/check/leakage.ok: $(B)/check/pex/hvdecap_16.ok $(B)/check/pex/hvbuf_x2.ok tests/views/test_leakage.py \
		tests/cases/views/dcnet.spice $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/views/test_leakage.py)

libchar: $(B)/check/libchar.ok $(B)/check/libchar_judge.ok $(B)/check/libdamage.ok $(B)/check/pincap_case.ok $(B)/check/worst_state.ok
libindep: $(B)/check/libindep.ok $(B)/check/libindep_judge.ok $(B)/check/libindep_seq.ok $(B)/check/libindep_seq_judge.ok
leakage: $(B)/check/leakage.ok
sta: $(B)/check/sta.ok
specify: $(B)/check/specify.ok
model: $(B)/check/model.ok

# SEU proof: one strike engine, bench/seu. Every storage cell runs on its extracted
# netlist when it is listed in cells/cells.list (laid out), else on its schematic (marked so).
#   make check: tests/seu/test_pulses.py (each pulse delivers its charge, and the test catches a
#               mis-normalised one), tests/seu/test_faults.py (the planted-fault generators and the
#               clock-net finder on extraction-style netlists), tests/seu/test_ladder.py (the retry
#               of a stalled ngspice run down engine.LADDER), tests/seu/test_judge.py (the verdict of
#               a run and the figures of a case on made-up measurements: each limit just inside and
#               just past, lowest figures in both orders), tests/seu/test_cases.py (the known-answer
#               strikes of tests/fixtures/ through the engine, judged by the criterion the report
#               states, which reports/seu.md must carry), and the assertions of
#               bench/seu/check.py on the check plan (bench/seu/seu.py --plan check ->
#               build/seu/check/results.json): baseline, ref, hold, fault1, fault2, clock
#   make seu:   the full matrix (build/seu/full) and build/reports/seu.md with one plot per cell
#               (make reports copies it into reports/)
#   make topology: the schematic-level topology runs of reports/topology.md on the same engine
#               (bench/topology/Makefile: strike tables and their assertions, then misc.py)
SEU_SRC := $(wildcard bench/seu/*.py) bench/spice.py
SEU_ASSERT := baseline ref hold fault1 fault2 clock
SEU_OK := $(B)/check/seu/pulses.ok $(B)/check/seu/faultgen.ok $(B)/check/seu/ladder.ok $(B)/check/seu/judge.ok \
	$(B)/check/seu/restart.ok \
	$(B)/check/seu/cases.ok $(SEU_ASSERT:%=$(B)/check/seu/%.ok)
SEU_PEX := $(CELLS:%=$(B)/check/pex/%.ok)

$(B)/check/seu/pulses.ok: tests/seu/test_pulses.py $(SEU_SRC)
	$(call CHECK_LOG,$(PY) tests/seu/test_pulses.py)

$(B)/check/seu/faultgen.ok: tests/seu/test_faults.py $(SEU_SRC) $(CELL_SRC)
	$(call CHECK_LOG,$(PY) tests/seu/test_faults.py)

$(B)/check/seu/ladder.ok: tests/seu/test_ladder.py $(SEU_SRC)
	$(call CHECK_LOG,$(PY) tests/seu/test_ladder.py)

$(B)/check/seu/judge.ok: tests/seu/test_judge.py $(SEU_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) tests/seu/test_judge.py)

# the restart of every strike run from its state's snapshot against runs of the whole timeline
# (tests/seu/test_restart.py)
$(B)/check/seu/restart.ok: tests/seu/test_restart.py $(SEU_PEX) $(SEU_SRC) $(CELL_SRC) tech/spec.tsv
	$(call CHECK_LOG,$(PY) tests/seu/test_restart.py --jobs $(NPROC))

# the known-answer strike cases (tests/fixtures/*/case.tsv) through the engine, judged by the
# criterion reports/seu.md states (tests/seu/test_cases.py)
$(B)/check/seu/cases.ok: tests/seu/test_cases.py $(SEU_PEX) $(SEU_SRC) $(CELL_SRC) reports/seu.md \
		$(wildcard tests/fixtures/*/case.tsv)
	$(call CHECK_LOG,$(PY) tests/seu/test_cases.py --jobs $(NPROC))

$(B)/seu/check/results.json: $(SEU_PEX) $(SEU_SRC) $(CELL_SRC)
	@mkdir -p $(B)/check/seu
	@$(PY) bench/seu/seu.py --plan check --brief --jobs $(NPROC) --out $(B)/seu/check | tee $(B)/check/seu/run.log

$(B)/check/seu/%.ok: $(B)/seu/check/results.json
	@mkdir -p $(@D)
	@$(PY) bench/seu/check.py $* --results $< --verdict $(@:.ok=.txt) > $(@:.ok=.log) || { cat $(@:.ok=.log); exit 1; }
	@tail -n 1 $(@:.ok=.log)
	@touch $@

seu-check: $(SEU_OK)

seu: $(SEU_PEX)
	@$(PY) bench/seu/seu.py --plan full --jobs $(NPROC) --out $(B)/seu/full
	@$(PY) bench/seu/report.py --results $(B)/seu/full/results.json --out $(B)/reports/seu.md --plots $(B)/seu/plots

topology: setup
	@$(MAKE) --no-print-directory -C bench/topology all JOBS=$(NPROC)

# Damage suite: every check must fail on a damaged copy, damaged as the committed rows of
# tests/cases/damage/cells.tsv say (and netgen pass on a size just inside its tolerance); it
# runs after the same checks passed on the originals of the cells it damages. damage_cases:
# the case readers of the suite, of the block's damage and of the known-answer schematic
# damage refuse malformed and stale rows (tests/damage/test_cases.py, no check runs).
DAMAGED := $(shell awk '!/^\#/ && NF {print $$2}' tests/cases/damage/cells.tsv | sort -u)
$(B)/check/damage.ok: $(DAMAGED:%=$(B)/check/drc/%.ok) $(DAMAGED:%=$(B)/check/lvs/%.ok) $(DAMAGED:%=$(B)/check/pex/%.ok) \
		$(B)/check/lefpins.ok $(B)/check/libchar.ok checks/damage.py checks/lvs.py checks/pex.py checks/cdl.py \
		tests/cases/damage/cells.tsv
	$(call CHECK_LOG,$(PY) checks/damage.py --jobs $(NPROC),cat)

# The known-answer schematic damage of tests/fixtures/c-r1-lvs-damage (a copy of the shared
# case): both LVS of make check on each damaged copy (tests/damage/test_lvs_case.py).
LVS_CASE := $(shell awk -F'\t' '!/^\#/ && NF {print $$1}' tests/fixtures/c-r1-lvs-damage/cases.tsv | sort -u)
$(B)/check/lvs_case.ok: $(LVS_CASE:%=$(B)/check/lvs/%.ok) $(LVS_CASE:%=$(B)/check/pex/%.ok) tests/damage/test_lvs_case.py \
		checks/damage.py checks/lvs.py checks/pex.py checks/cdl.py $(wildcard tests/fixtures/c-r1-lvs-damage/*)
	$(call CHECK_LOG,$(PY) tests/damage/test_lvs_case.py --jobs $(NPROC),cat)

# The damage cases' readers refuse malformed and stale rows, and apply the rows just inside
# (tests/damage/test_cases.py, tests/cases/damage/).
$(B)/check/damage_cases.ok: $(B)/gds/cells.tsv tests/damage/test_cases.py checks/damage.py flow/damage.py tests/damage/test_lvs_case.py \
		$(wildcard tests/cases/damage/*) lib/tuffslice_hv_tt.lib $(CHAR_SRC)
	$(call CHECK_LOG,$(PY) tests/damage/test_cases.py)

# Bad input: cut LEF files, malformed device parameters, a cell-list line naming
# a missing folder, empty or missing verdicts (tests/input/test_bad_input.py, tests/cases/bad/).
$(B)/check/badinput.ok: $(B)/gds/cells.tsv tests/input/test_bad_input.py $(wildcard tests/cases/bad/*) \
		checks/kit.py checks/lef_pins.py checks/cdl.py checks/lvs.py checks/report.py flow/check_cells.py Makefile
	$(call CHECK_LOG,$(PY) tests/input/test_bad_input.py)

badinput: $(B)/check/badinput.ok
damage: $(B)/check/damage.ok $(B)/check/lvs_case.ok
unit: $(B)/check/unit.ok
mutants: $(B)/check/mutants.ok
lefpins: $(B)/check/lefpins.ok
fresh: $(B)/check/fresh.ok
drc: $(DRC_OK)
lvs: $(LVS_OK)
xor: $(B)/check/xor.ok
pairs: $(B)/check/pairs.ok

# ---------------------------------------------------------------- Slices
# A slice (slices/slices.list: name, folder) is a configuration-register block for one IO pad
# built from our cells; the generator's `make slice` writes $(B)/slice/<slice>.gds and the two
# slices abutted <slice>_abut.gds; the pair check's planted fault <slice>_nopair.gds (routed
# without the pair constraint) comes from a patched copy of the source built apart
# (tests/slice/build_nopair.sh). Each check leaves its verdict line in build/check/slice/<kind>/<name>.txt
# and, when it passed, a .ok stamp (its log beside it, printed on failure); every check has its
# own run folder under build/slice/<slice>/, so make -j is safe.
#   drc    the kit's full deck (checks/drc.py) on the slice and on the abutted pair
#   lvs    the kit's KLayout LVS against the slice's structural netlist at device level, its
#          subckt line in the order of the slice's Verilog model (then VDD VSS), and the same
#          against two damaged copies, which must mismatch: two nets exchanged on the instance
#          lines, two ports on the subckt line (checks/slice_lvs.py --self-test)
#   pex    Magic extraction with R and C, netgen against the structural netlist, its subckt
#          line in the model's order (bench/slice_sim.py)
#   sim    the shift test on the extraction, one stamp per corner of tech/corners.tsv;
#          faults: the bench fails on a damaged netlist and passes on the original
#          (tests/slice/test_faults.py)
#   pairs  the slice-net pairs measured on the GDS, with its self-test: the synthetic cases of
#          tests/cases/slice_pairs/, the _nopair slice and a pair list one grid step too tight
#          must fail (checks/pair_spacing.py --slice); figures into build/slice/<slice>/pairs.tsv
#   xor    the slice against every kit cell (checks/xor_kit.py)
#   width  the slice's boundary as wide as the kit's IO pad cells (read from the kit's
#          sg13g2_io LEF here, not by the generator), the abutted pair one pad width apart;
#          pads one grid step wider or narrower must fail (checks/slice_width.py --self-test)
SLICE_SRC := $(SLICE_INPUTS) checks/slices.py checks/kit.py checks/cdl.py $(CELL_SRC)
SLICE_LOG = $(call CHECK_LOG,$(1))

SLICE_OK := $(foreach s,$(SLICES),$(B)/check/slice/drc/$(s).ok $(B)/check/slice/drc/$(s)_abut.ok \
	$(B)/check/slice/lvs/$(s).ok $(B)/check/slice/pex/$(s).ok \
	$(CORNERS:%=$(B)/check/slice/sim/$(s)_%.ok) $(B)/check/slice/faults/$(s).ok \
	$(B)/check/slice/pairs/$(s).ok $(B)/check/slice/xor/$(s).ok $(B)/check/slice/width/$(s).ok)

$(B)/check/slice/drc/%_abut.ok: $(B)/slice/%_abut.gds checks/drc.py
	$(call SLICE_LOG,$(PY) checks/drc.py $< --topcell $*_abut --run-dir $(B)/slice/$*/drc_abut)

$(B)/check/slice/drc/%.ok: $(B)/slice/%.gds checks/drc.py
	$(call SLICE_LOG,$(PY) checks/drc.py $< --topcell $* --run-dir $(B)/slice/$*/drc)

$(B)/check/slice/lvs/%.ok: $(B)/slice/%.gds checks/slice_lvs.py checks/lvs.py $(SLICE_SRC)
	$(call SLICE_LOG,$(PY) checks/slice_lvs.py $* --self-test --run-dir $(B)/slice/$*/lvs)

$(B)/check/slice/pex/%.ok: $(B)/slice/%.gds bench/slice_sim.py checks/pex.py checks/magic_extract.tcl $(SLICE_SRC)
	$(call SLICE_LOG,$(PY) bench/slice_sim.py $* --extract-only)

# one stamp per slice and corner: $(B)/check/slice/sim/<slice>_<corner>.ok
define SLICE_SIM_RULE
$(B)/check/slice/sim/$(1)_$(2).ok: $(B)/check/slice/pex/$(1).ok bench/slice_sim.py bench/func.py bench/spice.py tech/spec.tsv \
		tests/cases/slice/shift.pattern tech/corners.tsv
	$$(call SLICE_LOG,$(PY) bench/slice_sim.py $(1) --no-extract --corner $(2))
endef
$(foreach s,$(SLICES),$(foreach c,$(CORNERS),$(eval $(call SLICE_SIM_RULE,$(s),$(c)))))

$(B)/check/slice/faults/%.ok: tests/slice/test_faults.py bench/slice_sim.py bench/func.py $(wildcard tests/cases/slice/*) $(SLICE_SRC)
	$(call SLICE_LOG,$(PY) tests/slice/test_faults.py $* --jobs 1)

$(B)/check/slice/pairs/%.ok: $(B)/slice/%.gds $(B)/slice/%_nopair.gds checks/pair_spacing.py tests/slice/draw_pairs.py \
		$(wildcard tests/cases/slice_pairs/*) $(SLICE_SRC)
	$(call SLICE_LOG,$(PY) checks/pair_spacing.py --slice $* --self-test --tsv $(B)/slice/$*/pairs.tsv)

$(B)/check/slice/xor/%.ok: $(B)/slice/%.gds checks/xor_kit.py
	$(call SLICE_LOG,$(PY) checks/xor_kit.py $< --all-cells --self-test)

$(B)/check/slice/width/%.ok: $(B)/slice/%.gds $(B)/slice/%_abut.gds checks/slice_width.py
	$(call SLICE_LOG,$(PY) checks/slice_width.py $* --self-test)

slice-check: $(SLICE_OK)
# ---------------------------------------------------------------- end of Slices

# The test block (flow/): every shipped cell placed and routed by
# OpenROAD-flow-scripts with our LEF, Liberty and GDS, signed off with the kit's DRC and LVS,
# STA at every corner; writes build/reports/block.md (see flow/Makefile). About 3 min alone on 2
# cores (reports/block.md), so it runs in make check (the time of all of make check on 2 cores:
# README.md, CI time).
block: gen
	@$(MAKE) --no-print-directory -C flow block

$(B)/check/block.ok: $(B)/gds/cells.tsv $(shell find flow -type f) cells/cells.list $(wildcard lib/*) tests/cases/damage/block.tsv tech/spec.tsv
	@mkdir -p $(@D); rm -f $(@:.ok=.txt)
	@$(MAKE) --no-print-directory -C flow block > $(@:.ok=.log) 2>&1 || { cat $(@:.ok=.log); tail -n 1 $(@:.ok=.log) > $(@:.ok=.txt); exit 1; }
	@grep -E "^block( damage)?:" $(B)/flow/verdict.txt > $(@:.ok=.txt).tmp; mv $(@:.ok=.txt).tmp $(@:.ok=.txt); cat $(@:.ok=.txt)
	@touch $@

# ---------------------------------------------------------------- make check, reports, release
# Every check's stamp; check-all makes them all. make check runs it with -k, so every check
# runs, and then checks/summary.py names each failed check, writes build/reports/ (check.md,
# cells.md, slice.md; the block writes block.md) and prints the list of figures not yet met
# (tech/not-met.tsv), also when checks failed; it exits 1 on any failure.
CHECK_STAMPS := $(B)/check/unit.ok $(B)/check/mutants.ok $(DRC_OK) $(LVS_OK) $(B)/check/xor.ok $(B)/check/pairs.ok $(B)/check/lefpins.ok \
	$(B)/check/fresh.ok $(B)/check/badinput.ok $(B)/check/damage.ok $(B)/check/damage_cases.ok $(B)/check/lvs_case.ok $(PEX_OK) $(SIM_OK) $(B)/check/corners.ok $(B)/check/figures.ok $(B)/check/table3.ok \
	$(B)/check/libchar.ok $(B)/check/libchar_judge.ok $(B)/check/libdamage.ok $(B)/check/pincap_case.ok $(B)/check/worst_state.ok \
	$(B)/check/libindep.ok $(B)/check/libindep_judge.ok $(B)/check/libindep_seq.ok $(B)/check/libindep_seq_judge.ok $(B)/check/leakage.ok $(B)/check/sta.ok $(B)/check/specify.ok $(B)/check/model.ok \
	$(B)/check/block.ok $(SEU_OK) $(SLICE_OK) $(CI_TESTS:%=$(B)/check/ci/%.ok)
check-all: $(CHECK_STAMPS)

# $(1): the stamps to make, $(2): the folder of the make log and the reports, $(3): options of
# checks/summary.py, $(4): goals made first, alone (the generator: a failure there is reported
# the same way).
RUN_CHECKS = mkdir -p $(2); rc=0; { { $(if $(4),$(MAKE) --no-print-directory SETUP_RAN=1 $(4) &&) \
	  $(MAKE) --no-print-directory -k -j$(NPROC) --output-sync=line SETUP_RAN=1 $(1); } 2>&1 | tee $(2)/make.log; } || rc=$$?; \
	$(PY) checks/summary.py --status $$rc --make-log $(2)/make.log --out $(2) $(3) $(1)

check: setup
	@$(call RUN_CHECKS,$(CHECK_STAMPS),$(B)/reports,--reports,gen)

report: gen
	@$(PY) checks/report.py

# The reports make check wrote into build/reports/, copied into reports/ (committed). seu.md
# comes from make seu, ci.md from make ci-bench; each is copied when it is there.
REPORTS := cells.md slice.md block.md seu.md ci.md
reports:
	@for r in $(REPORTS); do if [ -f $(B)/reports/$$r ]; then cp $(B)/reports/$$r reports/$$r.tmp && mv reports/$$r.tmp reports/$$r; \
	  echo "reports: reports/$$r from $(B)/reports/$$r"; else echo "reports: no $(B)/reports/$$r (its target has not run)"; fi; done

# A release: refused while tech/not-met.tsv holds a row, while the work tree has changes, and
# without a passing make check of this very commit; then the views, README and reports packed
# into build/release/.
NOT_MET ?= tech/not-met.tsv
release:
	@$(PY) checks/not_met.py release --list $(NOT_MET)
	@[ -z "$$(git status --porcelain)" ] || { echo "release: refused: the work tree has changes (a release is cut from a commit)" >&2; exit 1; }
	@grep -qxF "Commit $$(git rev-parse HEAD): all passed." $(B)/reports/check.md 2>/dev/null || \
	  { echo "release: refused: no passing make check of commit $$(git rev-parse --short HEAD) in $(B)/reports/check.md" >&2; exit 1; }
	@v=$$(git describe --always --tags); mkdir -p $(B)/release; \
	  tar -czf $(B)/release/tuffslice-$$v.tar.gz.tmp README.md lib reports && mv $(B)/release/tuffslice-$$v.tar.gz.tmp $(B)/release/tuffslice-$$v.tar.gz; \
	  echo "release: wrote $(B)/release/tuffslice-$$v.tar.gz"

# The tests of the CI itself (tests/ci/test_<name>.sh):
#   not_met      the not-met list is well formed; the release gate refuses a list with one row
#                and lets an empty one pass; malformed lists name file:line (tests/cases/not_met/)
#   check_fails  make check reports a failing check: the same RUN_CHECKS on planted stamps
#                (check-selftest, in SELFTEST): one fails, one passes, one depends on the failing
#                one and so does not run
#   setup        scripts/setup.sh (and make, make check) name a kit gone, a variable unset
CI_TESTS := not_met check_fails setup
$(B)/check/ci/%.ok: tests/ci/test_%.sh checks/not_met.py checks/summary.py scripts/setup.sh tech/not-met.tsv Makefile \
		$(wildcard tests/cases/not_met/*)
	$(call CHECK_LOG,$<)

SELFTEST ?= $(B)/selftest
$(SELFTEST)/check/planted_fail.ok:
	@mkdir -p $(@D); echo "planted_fail: FAILED on purpose" > $(@:.ok=.txt); exit 1
$(SELFTEST)/check/planted_pass.ok:
	@mkdir -p $(@D); echo "planted_pass: passed" > $(@:.ok=.txt); touch $@
$(SELFTEST)/check/planted_after.ok: $(SELFTEST)/check/planted_fail.ok
	@touch $@
SELFTEST_GOALS ?= $(SELFTEST)/check/planted_fail.ok $(SELFTEST)/check/planted_pass.ok $(SELFTEST)/check/planted_after.ok
check-selftest:
	@$(call RUN_CHECKS,$(SELFTEST_GOALS),$(SELFTEST)/reports,--check-dir $(SELFTEST)/check)

# The CI time as a benchmark of its own: a fresh clone of HEAD, .ci/run on 2 cores with an
# empty HOME, timed against tech/spec.tsv ci.minutes; build/reports/ci.md (`make reports` copies it).
# It takes the CI's own time (reports/ci.md).
ci-bench:
	@scripts/ci_bench.sh $(B)/reports/ci.md

clean:
	rm -rf $(B)
