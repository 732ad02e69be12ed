# tuffslice

A soft-error-hardened 3.3 V standard-cell library for the open IHP SG13G2 kit: thick-oxide
(`sg13_hv_nmos` / `sg13_hv_pmos`) cells on our own 6.30 um row, generated from hand-written
schematics and layout recipes by our own C++17 generator, checked with the kit's own DRC
and LVS decks.

## The two commands

On a fresh machine of this kind (the environment names the kit, `$PDK_ROOT` holding
`ihp-sg13g2`; the kit's Python, `$PYTHON_EXE`; OpenROAD-flow-scripts, `$FLOW_HOME`):

    make          # set up what is missing, build the generator, generate every cell and view into build/
    make check    # every test (below); .ci/run runs it

Both start with `scripts/setup.sh`, every time: it installs what is missing (the Debian
packages of its list after `apt-get update`, the pinned Python packages of
`scripts/requirements.txt`) and checks what it cannot install (ngspice, Magic, netgen, Icarus,
OpenROAD, OpenSTA, Yosys, the kit's files, `$PYTHON_EXE` with klayout, the flow scripts),
one line `setup: missing ...` for each thing absent, exit 2. `make` then builds the generator, writes every cell's GDS, its DRC/LVS context and the abutment array,
every slice of `slices/slices.list` tiled and routed (`build/slice/`), and the views (LEF,
Liberty per corner, timed Verilog, datasheet with layout pictures) into `build/views/`. The
LEF comes from the generator; the Liberty files are re-written from today's sources with the
numbers of `lib/` (or of `build/char/data` for what `make char` measured): `make` does not
characterise (`make char` does, in hours).

`make check` runs, for every cell: C++ unit tests; the mutant inventory
(`tests/mutants/run.py`, tables `tests/mutants/*.tsv`, about a minute on 2 cores): every
least, greatest or closest choice in the Python of checks/, bench/ and flow/, which judges,
reports and writes the Liberty, is a row (the runner finds every `min(` and `max(` call, every
comparison with a variable named best, worst, least, lowest, highest or greatest, and every
sort indexed on the line that makes it, and refuses one that no row covers), and so is every
gate's limit: each limit of `tech/spec.tsv` has a row moving it up and one moving it down,
and the gates whose limits sit in their own files (pair minima, the block's verdict terms, ...)
have theirs; each row's mutant (min and max exchanged, the
limit moved about two steps of its figure's resolution up and down, one side, one item or one
term of a verdict dropped) is written into a copy of the repository, and its fast test on
made-up inputs (unequal inputs in both orders; cases one step past the limit on each side
and one step inside) must fail there and pass on the copy as it is; a choice that judges
nothing (a thread count, an order for display) is a row that says why; the runner refuses a
limit without both moves, a stale row and the bad tables of `tests/cases/mutants/`. The generator's C++ is not in the inventory: its geometry is judged
by the kit's DRC and LVS and by the pair check below, not by a figure it reports; the kit's DRC (`run_drc.py
--no_density`, full deck) in context (every cell's context in one run of the deck,
`checks/drc_cells.py`, each violation given to its context; its self-test first: a narrow
Metal1 square inside one of three contexts must be that cell's alone, one between them must
stop the run) and on the abutment array; the kit's KLayout LVS
against our hand-written schematics; Magic extraction and netgen LVS (no property
errors); both LVS connect the cell by position in its interface order (its Verilog model's
ports, then VDD VSS, as every netlist that instantiates it does) and pass only when the
schematic's subckt line lists its ports in that order (`checks/cdl.py` interface; a slice's
LVS and extraction the same against the slice's model); one layout giving one extraction, published in one form
(`tests/pex/test_canonical.py`: Magic run twice from different folders gives one netlist,
and shuffled, renamed copies give the published form back); ngspice on the extracted netlists at every corner of `tech/corners.tsv` against the
Verilog models run in Icarus (`tests/pex/test_corners.py`: every cell's and slice's verdict
names every corner, and one failing corner fails it); the node-pair spacing of the hardened cells; XOR against every kit cell; LEF
pins against the GDS; that the committed views in `lib/` follow from their own numbers and
today's sources (`fresh`: structure and derived entries, not the numbers); the Liberty's
numbers against simulation (`libchar`, checks/libchar.py: the characterisation's benches
run afresh on the extractions; delays, transitions, energies, hidden power, pin
capacitances and leakage measured again within 1 %, setup/hold and pulse widths probed at
their value minus and plus a margin) over the part chosen for the CI's time, which
`bench/char/README.md` (Checks) states exactly: pin capacitances, leakage and pulse widths
of every cell at every corner, every table of every cell that is not a flip-flop or latch at
every corner, every table of every cell at tt and hvdff_tg's setup/hold at tt; the tables of
the five flip-flops and latches at ss and ff and the setup/hold of all but hvdff_tg at tt
are not re-simulated by make check (`make libchar-full` does every number; tech/not-met.tsv
lists it); the test of libchar's verdict (`tests/views/test_libchar.py`) and the known-answer
damage of `tests/fixtures/c-r1-lib-damage` (`tests/views/test_libdamage.py`); the Liberty
against benches written apart from the characteriser, with decks and measurements of their
own to the conventions that `bench/char/README.md` states (`checks/libindep.py`: every timing
arc's delays, transitions and internal energies at three table points and hidden power at
tt, the tables' middle point and every pin capacitance at ss and ff too, each the worst over
every state the model reaches; `checks/libindep_seq.py`: setup and hold at the middle point
of their tables and the minimum pulse widths of every flip-flop and latch at tt, the leakage
of every state at every corner), within the limits `libindep.*` and `libindep_seq.*` of
`tech/spec.tsv`, with the tests of their verdicts (`tests/views/test_libindep.py`,
`tests/views/test_libindep_seq.py`: each limit just inside and just past on each side, one
entry off among many, the worst state in both orders, damaged copies of the Liberty); the
known-answer pin capacitances of `tests/fixtures/c-r1-lib-pincap` (a copy of the shared
case: a Liberty capacitance more than `lib.case_pincap` below the largest state's fails,
`tests/views/test_pincap_case.py`); the characteriser's worst-state reductions on made-up
numbers (`tests/views/test_worst_state.py`); the leakage benches on the DC netlist of an extraction
(`tests/views/test_leakage.py`); OpenSTA on every Liberty; the timed Verilog in Icarus;
the OpenROAD test block (placed, routed, kit DRC and LVS of its merged GDS); for every
slice: the kit's DRC on the slice and on two slices abutted, the kit's LVS against its
hand-written netlist, Magic extraction and the shift test at every corner against its Verilog
model, the pair distances on its GDS (with the planted faults that must fail), the XOR
against the kit cells (`reports/slice.md`); the SEU assertions (bench/seu) on the make check
subset of the strike matrix, at ss only (`make seu` strikes at tt and ss; no strike is simulated
at ff: tech/not-met.tsv, and CI time below), by the upset criterion that `reports/seu.md` states (Method; its
limits in `tech/spec.tsv`: a storage node that a strike leaves wrong at 3.0 ns and that is
right again 8.0/8.5 ns after the strike counts as held, and every such late recovery is
counted and listed); the verdict of a run at each limit of that criterion on made-up
measurements (`tests/seu/test_judge.py`); every strike run restarts from its state's snapshot
(the golden run simulates the writes once per state), and the restarted runs agree with runs of the
whole timeline within `tech/spec.tsv`'s seu.restart_v and seu.restart_q (`tests/seu/test_restart.py`);
the known-answer strikes of `tests/fixtures/`
(copies of the shared cases, e.g. `c-r1-seu-rh1-v`) run through the engine and judged by that
criterion, which `reports/seu.md` must state word for word (`tests/seu/test_cases.py`); and the damage
suite that proves each check can fail (on what the committed rows of `tests/cases/damage/`
name: among them two ports exchanged on a subckt line, which both LVS must fail, and one
device's W and L just past netgen's tolerance on each side, read from the kit's netgen
setup, which both LVS must fail, and just inside it, which netgen must pass;
`tests/damage/test_cases.py` proves their readers refuse malformed and stale rows); the
known-answer schematic damage of `tests/fixtures/c-r1-lvs-damage` (a copy of the shared
case, both LVS on each damaged copy: `tests/damage/test_lvs_case.py`); the
bad-input cases (`tests/input/test_bad_input.py`:
cut LEF files, malformed device parameters, a cell-list line naming a missing folder, empty
verdicts); the not-met list and the release gate (`tests/ci/test_not_met.sh`); that a failing
check is reported (`tests/ci/test_check_fails.sh`); that set-up names a kit gone or a variable
unset (`tests/ci/test_setup.sh`).

`make check` runs every check even when some fail (`make -k`), then always writes its reports
into `build/reports/` (`check.md`: every check with its verdict; `cells.md`, `slice.md`,
`block.md`) and prints, at its end, `make check: all passed` or `make check: FAILED` with
each failed check named, then every row of the list of figures not yet met, and last
`check: N passed, N failed`. It changes no committed file: `make reports` copies
`build/reports/` into `reports/` when you mean to commit them.

## CI time

`.ci/run` (set-up and `make check`) must end within 60 minutes on a machine of the project's
kind, which has 2 cores (`tech/spec.tsv`, ci.minutes). `make ci-bench` runs it on 2 cores of
this machine and writes the wall time beside the machine's speed (the slice router's
benchmark) into `reports/ci.md`. Machines of the kind differ in speed: the router benchmark
has given about 0.56-0.68 s on some and 1.1-1.7 s on others, this one among them (1.11-1.62 s
on 2026-12-18, from one run to the next). **The limit is not met here**: the run of commit
03bf82e took 63 min 28 s (`reports/ci.md`, all 163 checks passed, nothing else running on
the machine; router benchmark 1657 ms). An earlier commit, a637d08, took 57 min 52 s on the
same machine while `make libchar-full` ran on its other six cores: the machine's speed
itself moves by several minutes of this run from one day to the next, more than the router
benchmark shows, and the checks added since (the port order and the sizes just past and
inside netgen's tolerance in the damage suite, the known-answer LVS damage, the slice's
second damaged netlist: some 190 CPU-seconds of a make check on six cores) take about two
minutes on two, and the mutant inventory (about 120 CPU-seconds) about one more. `tech/not-met.tsv` lists the CI time; on the faster machines of the kind the
run takes about half as long.
What brought it there, with every check kept: the kit's DRC runs in its runner's
single-process mode (`checks/drc.py`: the same rules at a fraction of the CPU time), every
SEU strike run restarts from its state's snapshot instead of simulating the writes again
(`bench/seu/engine.py`, `tests/seu/test_restart.py`: the CPU-seconds that `python3
bench/seu/seu.py --plan check` counts in its results went from 1406 to 405, with the same
figures in every case; `make seu` from 21732 to 6936), and the characteriser's tables and
hidden power restart from their path's state (bench/char/README.md, Choices): make check's
libchar, more than a third of the CPU time of the run before it (66 min 29 s, commit
c25819d), takes 235 CPU-seconds instead of 521 on hvdff_rh1 at tt.
`make check` runs parts of two proofs and leaves the rest to longer targets, each listed in
`tech/not-met.tsv`:
- the SEU assertions run on the check subset at ss only; `make seu` strikes at tt and ss.
  Of the 52 cases of the full plan with a finite upset figure at both corners, 15 are lower at
  tt (`make seu`, `reports/seu.md`), so a hardened cell that upset only at tt would pass `make check`;
- the Liberty's numbers: the plan `check` of `checks/libchar.py` (above); `make libchar-full`
  re-simulates every number.

## Figures not yet met

`tech/not-met.tsv` is the one list of figures not yet met: the figure, its target, what is
measured today, the command that measures it and why it matters. `make check` prints it at
its end (the rows do not fail it); nothing else anywhere is skipped, waived or loosened. A row
leaves the list only when its command measures the target met. `make release` refuses to cut
a release while the list holds a row (and on a work tree with changes, or without a passing
`make check` of the same commit); `python3 checks/not_met.py print` shows the list.

## Other targets

| target | what | time (2 cores) |
|---|---|---|
| `make views` | install the regenerated LEF, Liberty, timed Verilog and datasheet into `lib/` (committed) | seconds |
| `make datasheet` | the datasheet and its layout pictures (`build/views/datasheet/<cell>.png`, not committed; `make` draws them too) | seconds |
| `make libchar-full` | every number of every Liberty file against simulation (checks/libchar.py, plan `full`; make check runs the plan `check`) | 31 min on 6 cores, 180 CPU-minutes (`bench/char/README.md`, Cost) |
| `make char` | characterise every shipped cell at every corner on its extracted netlist (`bench/char/README.md`); then `make views` | hours: the 17 single-height cells and hvdff_tg took 18.5 min on 2 cores; hvdff_rh1 + hvdff_rh2 alone took 71 min with 6 workers on a shared 8-core machine (their setup/hold searches dominate); hvnand2_x1 + hvnor2_x1 13 s, hvinv_x2 + hvbuf_x4 7 s and hvmux2_x1 26 s with 6 workers |
| `make block` | the OpenROAD-flow-scripts test block (`flow/`), `build/reports/block.md` | about 5 min |
| `make slice` | every slice tiled and routed: `build/slice/<slice>.gds`, `<slice>_abut.gds` (two abutted), `<slice>.tsv` (figures), `<slice>.png` | seconds |
| `make slice-check` | the slice checks alone (DRC, LVS, extraction and shift test, pairs, XOR) | minutes |
| `make reports` | copy the reports of the last `make check` (`build/reports/`: cells, slice, block; seu from `make seu`, ci from `make ci-bench`) into `reports/` (committed) | seconds |
| `make release` | `build/release/tuffslice-<version>.tar.gz` (views, README, reports); refused while `tech/not-met.tsv` holds a row | seconds |
| `make ci-bench` | the CI time as a benchmark: `.ci/run` on a fresh clone of HEAD, 2 cores, empty HOME, against the limit of `tech/spec.tsv` with the machine's speed (`build/reports/ci.md`) | the CI's own (`reports/ci.md`) |
| `make gen-bench` | the generator's time on every cell and on the synthetic 66-device cell, 7 runs each, min / median / max (a benchmark: its gate is a count, `tests/cases/big/budget.tsv`) | seconds |
| `make slice-bench` | the router's time on every slice, 7 runs (quoted by the report) | seconds |
| `make seu` | the full SEU matrix (`bench/seu`), `build/reports/seu.md` (`make reports` copies it) with plots in `build/seu/plots` | see `reports/seu.md` |
| `make damage` | the damage suite alone; `python3 checks/damage.py --pick OUT` (and `flow/damage.py --result DIR --pick OUT`) picks fresh cases when the cells (the block) change | |
| `make drc` / `lvs` / `pex` / `sim` / `xor` / `pairs` / `seu-check` ... | one kind of check | |

The views in `lib/`: `tuffslice_hv.lef` (site `hvsite` 0.48 x 6.30 um, double-height
cells 12.60 um), `tuffslice_hv_<corner>.lib` for the corners of `tech/corners.tsv`,
`tuffslice_hv.v` (models with `specify`), `tuffslice_hv_datasheet.md` (every shipped cell:
function, size, pins, delays, constraints, energy and leakage at every corner, from the
Liberty). `hvseila_ref` is a test cell (the reference
SEILA wiring, with its known flaw): it is never in the LEF or Liberty.
What the Liberty numbers assume (its header says so; `bench/char/README.md`, Choices, in
full): each is the worst over the states in which it is met, pins that move as one (E/EN, a
latch's four clock pins) moving together; an input's `capacitance` is the larger of its rise
and fall capacitance in its worst state (hvdff_tg's D: 24.6 fF while the clock is low, 2.7 fF
while it is high); a timing table is of one output, at the table's load, with every other
output of the cell at 0.012 pF, so hvdcb_x2's CLK -> CKA table is right only while CKAN, CKB
and CKBN carry about that (with all four at 0.18 pF the arc takes 1.95 ns at tt and 2.5 ns
input slew, the table 0.91 / 1.05 ns); internal energies exclude the static current of the
state the event leaves; leakage is the DC figure of each state. hvcel2_x1's output floats
while its inputs differ (no keeper), at a level set by the edge that left it floating: its
numbers are for a state entered by a 50 ps edge.

## What is where

| path | what |
|---|---|
| `cells/cells.list` | the cell list: every cell, its family folder, kind, rows, shipped or not |
| `cells/<family>/` | hand-written schematic `<family>.spice` (the LVS reference; its subckt line lists the ports in the order of the Verilog model's, then VDD VSS), Verilog model `<family>.v`, layout recipe `<family>.recipe` |
| `slices/slices.list` | the slice list; `slices/<slice>/`: hand-written structural netlist `<slice>.spice` (the LVS reference; its subckt line in the model's port order, then VDD VSS), Verilog model `<slice>.v`, pair list `pairs`, the tiler's `floorplan` (its language: `src/tile/slice.hpp`) |
| `tech/row.cfg` | our row choices (height, rails, band split, tap spacing); rule values come from the kit |
| `tech/corners.tsv` | the simulation corners every bench reads |
| `src/` | C++17: `gds/` GDS writer, `tech/` kit readers and row template, `geom/` geometry (Boost.Polygon), `cells/` builder, connectivity check (Boost.Graph), assembly, `route/` the negotiated A* router (in the cells and between them, with net pairs kept apart), `tile/` the slice tiler, `tools/tuffgen` |
| `checks/` | DRC, LVS (with the CDL derived from our schematics), XOR against kit cells, report |
| `bench/` | ngspice benches: `func.py` (functional, after extraction), `figures.py`, `table3.py`, `char/` (Liberty), `seu/` (upset proof), `topology/` |
| `flow/` | the OpenROAD test block and its checks |
| `lib/` | the committed views (LEF, Liberty, timed Verilog) |
| `reports/` | `row.md` (the row and why), `topology.md` (the hardened circuits); copied by `make reports` from `build/reports/`: `cells.md`, `slice.md`, `block.md` (written by `make check`), `seu.md` (`make seu`), `ci.md` (`make ci-bench`) |
| `tech/not-met.tsv` | the figures not yet met |
| `tech/spec.tsv` | the limits of the specification with their sources (the SEU verdict's, checks/libchar.py's, the independent Liberty benches', the pin-capacitance case's, the functional benches', the test block's and the CI time's; the gates that still keep theirs in their own files are listed in `tech/not-met.tsv`) |
| `scripts/` | `setup.sh` (set-up and checks), `requirements.txt` (pinned Python packages), `ci_bench.sh` |
| `tests/` | `mutants/` the mutant inventory (its runner and tables), `unit/` C++ and round-trip tests and the fast tests of checks/ and the benches' verdicts on made-up inputs (run by the mutant inventory), `cases/` our own test inputs (what each is: `tests/cases/README.md`), `fixtures/` files from elsewhere, each folder naming its origin (the shared known-answer cases), `ci/` the tests of make check itself (not-met list and release gate, failure report, set-up), `input/` bad input, `damage/` the damage case readers, `pex/`, `seu/`, `slice/`, `views/` the benches' planted faults |

One slice: `build/cmake/tuffgen --out build --slice hvslice_cfg2`. The pair check's planted fault,
`build/slice/<slice>_nopair.gds` (routed without the pair constraint), is made by make check from
a copy of the generator's source with `tests/slice/nopair.patch` applied, built apart in
`build/nopair/` (`tests/slice/build_nopair.sh <slice> build`); the generator itself has no such switch.
One generator run: `build/cmake/tuffgen [--out build] [CELL ...]` writes `build/gds/<cell>.gds`,
the cell in its DRC/LVS context `build/drc/<cell>.gds` (between hvtap cells), and with no
cell named, `build/gds/abut_array.gds`. `tuffgen --row` prints the row template.

Single checks: `python3 checks/drc.py build/drc/hvinv_x1.gds`, `python3 checks/lvs.py hvinv_x1`,
`python3 checks/xor_kit.py build/gds/*.gds`.
Node pairs of the hardened cells, measured on the GDS: `python3 checks/pair_spacing.py [CELL]`.
