# Topology runs (schematic level), on the one strike engine bench/seu.
# Outputs go to build/topology/ only. Run from the repository root:
#   make -C bench/topology <target>            (or: make topology, the matrix and misc)
# Needs ngspice on PATH and PDK_ROOT (from the environment). These are the runs quoted in
# reports/topology.md. Strikes: bench/seu/seu.py (--source schematic: the topology work is
# schematic level, also for the laid-out hvdff_tg), then the assertions of bench/seu/check.py
# on its results (exit 1 on FAIL); the experiments that are not strikes: misc.py (exit 1 on
# any FAIL line). Figures: python3 bench/seu/report.py --tables [--compact] <results.json>.
# REUSE=--reuse answers runs already simulated from build/seu/reuse (bench/seu/engine.py).
ROOT   := $(abspath ../..)
PY     := python3
OUT    := $(ROOT)/build/topology
JOBS   ?= 4
REUSE  ?=
SEU    := $(PY) $(ROOT)/bench/seu/seu.py --plan full --source schematic --corners tt,ss --jobs $(JOBS) \
	--hits sensitive --latch-states hold $(REUSE)
CHECK  := $(PY) $(ROOT)/bench/seu/check.py
HOLD_GRID := 20,50,100,200,500,1000

.PHONY: all matrix latch pplat tg rh clock margin misc netlist junction func static cel2hold force glitch pairs tables
all: matrix misc
matrix: netlist latch pplat tg rh clock

# improved + reference latch: every storage node, both stored values, both pulses, tt + ss;
# hvseila_imp must hold everywhere, hvseila_ref must upset at Y (struck from 1) and at Z
# (struck from 0) at every corner (with at least one pulse shape)
latch:
	$(SEU) --cells hvseila_imp,hvseila_ref --grid $(HOLD_GRID) --out $(OUT)/latch
	$(CHECK) ref --results $(OUT)/latch/results.json
	$(CHECK) hold --cells hvseila_imp --results $(OUT)/latch/results.json

# hvpplat on its own: must hold at every node
pplat:
	$(SEU) --cells hvpplat --grid $(HOLD_GRID) --out $(OUT)/pplat
	$(CHECK) hold --cells hvpplat --results $(OUT)/pplat/results.json

# baseline TGFF (schematic): lowest upset charge
tg:
	$(SEU) --cells hvdff_tg --grid 5,10,20,50,100,200,500,1000 --out $(OUT)/tg

# hardened flip-flops, every storage node, four (DATA, CLK) states: must hold everywhere
rh:
	$(SEU) --cells hvdff_rh1,hvdff_rh2 --grid $(HOLD_GRID) --out $(OUT)/rh
	$(CHECK) hold --cells hvdff_rh1,hvdff_rh2 --results $(OUT)/rh/results.json

# clock-net test: strikes on the internal clock nets with D flipped after the last edge;
# rh1/rh2 must hold, the planted one-chain copies must upset (check.py clock); the TGFF's
# single chain is shown for comparison
clock:
	$(SEU) --cells hvdff_rh1,hvdff_rh2,hvdff_tg --clocks-only --grid 100,300,1000 --out $(OUT)/clock
	$(CHECK) clock --results $(OUT)/clock/results.json

# margin beyond the ceiling (measured only, no assertion)
margin:
	$(SEU) --cells hvseila_imp,hvpplat --grid 2000,5000 --ceiling 5000 --out $(OUT)/margin

misc: netlist junction func static cel2hold force glitch pairs
netlist:
	$(PY) misc.py netlist
junction static cel2hold func glitch pairs:
	$(PY) misc.py $@ --corners tt,ss
force:
	$(PY) misc.py $@ --corners tt

tables:
	$(PY) $(ROOT)/bench/seu/report.py --tables $(OUT)/tg/results.json
	$(PY) $(ROOT)/bench/seu/report.py --tables --compact $(OUT)/latch/results.json $(OUT)/pplat/results.json \
	    $(OUT)/rh/results.json $(OUT)/clock/results.json
