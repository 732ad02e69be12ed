# bench/char: characterisation, Liberty and timed Verilog

Our own ngspice benches on the Magic-extracted netlists (`build/pex/<cell>.spice`, written by
`checks/pex.py`); no characterisation package is used.

    make char      # every shipped cell x every corner -> build/char/data, build/views/*.lib, *.v
    make views     # installs lib/tuffslice_hv_<corner>.lib and lib/tuffslice_hv.v (with the LEF)

Single steps: `python3 bench/char/char.py [CELL ...] [--corner tt] [--jobs N] [--no-lib]`,
`python3 bench/char/liberty.py write|view CORNER`, `python3 bench/char/verilog.py`,
`python3 bench/char/datasheet.py`, `python3 bench/char/pictures.py [CELL ...]`.

| file | what |
|---|---|
| `model.py` | runs each cell's Verilog model (cells/<family>/<family>.v) in Icarus and explores it as a state graph (input vector, outputs); minimises functions (exact, smallest sum of products) |
| `cellspec.py` | from the model: pins, `function`, `three_state`, `ff`/`latch`/`statetable`, arcs and their sense, the events that measure them, leakage states, setup/hold and pulse-width searches |
| `sim.py` | the ngspice benches and their conventions (table indices, thresholds, loads) |
| `char.py` | runs all jobs in parallel, writes `build/char/data/<corner>/<cell>.json` (5 significant digits) |
| `liberty.py` | writes the Liberty files; reads them back (freshness, checks/libchar.py, damaged copies) |
| `verilog.py` | the models with `specify` blocks from the typical Liberty |
| `crosscheck.py` | the Liberty against other benches' measurements (bench/figures.py, bench/func.py) |
| `datasheet.py` | the datasheet view (`tuffslice_hv_datasheet.md`) from the Liberty files, the LEF and the models: nothing measured, every figure at the timed Verilog's table point |
| `pictures.py` | the datasheet's layout pictures, `build/views/datasheet/<cell>.png` (KLayout, the kit's layer properties) |

## Choices

- Tables: NLDM 6 x 6, input slew (10-90 %) 0.02 0.06 0.15 0.4 1 2.5 ns x load 0.002 0.005
  0.012 0.03 0.075 0.18 pF (hvinv_x1 input is about 0.012 pF, so the loads run from below
  FO1 to about FO15 of the smallest inverter). Constraints 5 x 5, data slew x clock slew
  0.02 0.15 0.4 1 2.5 ns. Delay 50 %-50 %, slews 10-90 %. Ideal linear input ramps.
- A table is of one output: that output carries the table's load, every other output of the
  cell 0.012 pF (`CAP_LOAD`; hvdcb_x2: one run per output and clock edge). A timing tool reads
  a table by that output's load alone, so the table must not assume the siblings' loads; a
  sibling loaded more than 0.012 pF slows the arc beyond its table (hvdcb_x2 tt, CLK -> CKA
  at 2.5 ns input slew and 0.18 pF: 1.95 ns with all four outputs at 0.18 pF, 0.91 / 1.05 ns
  rise / fall in the table, `make char` of 2026-12-17 before and after the change). The
  Liberty header says so.
- Each arc's sensitisation comes from the model: the shortest path of input vectors from
  power-up to a state where flipping the input (a complementary pair such as E/EN or C/CN
  moves together) changes the output. Where several states give the same output edge, the
  table holds the element-wise maximum. Arcs of EN (CN) use the same run as E (C): the pair
  moves together, as the cells are used.
- Restart: a table's or hidden power's runs do not simulate the path again for every point.
  The path runs once per load (one transient per table load, the loads and switches of the
  measuring deck attached), its last point RESTART_LEAD (2 ns) before the edge gives every
  node's voltage, and each point's run starts there (`.ic` of every node no source drives)
  and simulates the edge alone (sim.py `path_states`). Per load, because a floating output
  drifts at a rate its load sets: one path at 0.012 pF for every load moved hvcel2_x1's
  delays at 0.18 pF by 14 %. Against the runs of the whole path (lib/ before and after
  `char.py --only tables,hidden` with the restart, 2026-12-18: every table and hidden power of
  every cell at every corner) the numbers moved by at most 2.9 ps on delays (the three-state
  cells' slowly moving outputs), 4.9 ps or 0.72 % on transitions and 1.1 fJ or 0.15 % on
  energies, more than 1 % only on values near zero (within the transient's resolution).
  CPU time of hvdff_rh1's plan `check` at tt: 235 s against 521 s.
- Power-up is the transient's operating point. The path writes every node that a device
  drives, but hvpplat's weak nodes 3 and 6 (and those of hvdff_rh1/rh2, whose slave it is)
  keep the level the operating point left them at, and where a holding latch has two
  solutions Newton's choice follows the netlist: the order of its lines and the last digits
  of its values. Magic gave a different netlist on every run (its resistance extraction keys
  its tables by memory address): two extractions of one GDS moved hvdff_rh1's CLK hidden
  power at ss by 16 % (0.88 against 1.05 pJ at the first slew, when hidden power was of one
  state) and its CLK-high pulse width by 3 %, and libchar's probe of that width failed on one
  clean clone and passed on another.
  `checks/pex.py` therefore runs Magic so that one layout gives one netlist (no address
  randomisation, a scratch folder of fixed name length, a fixed environment) and publishes it
  in one canonical form (`canonical_rc`; `tests/pex/test_canonical.py`); on it every number
  of the five storage cells at every corner agrees with lib/ (`checks/libchar.py --plan
  full`). The numbers hold for that one power-up of the weak nodes, not for every history
  (tech/not-met.tsv): with hidden power and pulse widths the worst over every state, copies
  of hvdff_rh1's netlist with their lines shuffled still move its ss CLK-high pulse width by
  3.4 % and its CLK rise hidden power by up to 6.6 % (at the last slew). Forcing a power-up
  was tried and is not used: ngspice did not keep a `.nodeset` of the stored value, and an
  `.ic` of it moved hvseila_imp's numbers and the ff numbers of hvdff_rh1/rh2 past the
  limits.
- Three-state: enable runs start from the output held at the opposite level by a switch
  that opens 1 ns before the edge; disable delays end when the output, pulled by 10 kOhm to
  the opposite rail, has moved 10 % of VDD (cell_rise = 0->Z, cell_fall = 1->Z; their
  transition is 10-90 % of the swing from the level before the edge to that rail: a pass
  gate holds its output off the rail against the pull; no power for disable arcs).
- hvcel2_x1 (C-element) is state-holding: described with a `statetable` (from the model:
  L L -> H, H H -> L, mixed -> N hold), output `state_function "IQ"`, and its A/B -> Y arcs
  (negative unate, measured from the held state).
- Input variables: pins that move as one are one variable of the model exploration: P with
  PN (the model gives X whenever P == PN), and two such pairs when the model gives X
  whenever they part (a latch's CKA/CKAN and CKB/CKBN, fed by one hvdcb_x2). Every pin of a
  variable gets its own timing, constraint and pulse-width groups with the numbers of the
  variable's run (at the pin's own edge); its capacitance is the charge of its own source while
  the variable's pins move together.
- Sequential cells (kind storage), told apart from the model alone, no pin names assumed:
  - flip-flop: every output change happens on one edge of one variable: `ff (IQ, IQN)` with
    `clocked_on` / `next_state` from the model, clock -> Q arcs `rising_edge` /
    `falling_edge`, `clock : true` on the clock pins;
  - latch: per input vector the output either follows one data variable in every reachable
    state or holds: `latch (IQ, IQN)` with `enable` (the smallest function of the other
    variables that separates the two, written over every pin of a tied variable, e.g.
    "CKA & !CKAN & CKB & !CKBN") and `data_in`; D -> Q `combinational`, enable -> Q at the
    opening edge of each enable pin; the enable must be one variable (else a clear error).
  - setup and hold of every data input against the active clock edge (latch: the closing
    edge of the enable) by bisection (2 ps) of the data-to-clock offset. Flip-flop: pass
    when Q ends at the captured value and clock-to-Q is at most 10 % above its value with the
    data 4 ns away. Latch setup: Q ends at the new data and data-to-Q is at most 10 % above
    its value with the data 4 ns before the closing edge; latch hold: Q keeps the old data
    (no 50 % crossing after the closing edge).
  - min_pulse_width by bisection (clock slew 0.15 ns, pass when the capture completes):
    high and low for a flip-flop, the open level for a latch; the widest over every state
    from which the pulse captures a new Q, whichever value (hvdff_tg tt: capturing a 0
    needs a wider high pulse than capturing a 1). Its probe passes a width when every
    state passes there.
  Tested on hvdff_tg and, for a latch with four clock pins, on a throw-away copy under
  build/ with a stand-in model of hvpplat (its schematic as the netlist): OpenSTA reads it as
  a "positive level-sensitive latch" with no warning, test_specify passes.
- Internal power: -VDD x integral of I(VDD) from the edge to the end of the run (ramp +
  4 ns + 1e5 x load ns, + 3 ns at ss; hidden power: ramp + 6 ns), less the static current
  at the run's end (the mean over its last 1 ns, `sim.event_energy`) over that time, minus
  C_load x VDD^2 per rising output, split evenly over the outputs that switch; hidden power
  (1-D over input slew) for input edges that switch no output (e.g. hvdff_tg D and CLK, the
  C-element's inputs). The static current is leakage, not energy of the event: hvpplat
  holding 0 (and rh1/rh2, whose slave it is) draws some 30 uA at tt for microseconds after
  a write, which the raw integral counted as energy of every event (rh1's hidden power of
  D rising at tt and 0.15 ns: 1.39 pJ raw, 0.90 pJ without the static current).
- History: each number is measured after the model's path to its state with 50 ps edges
  (one vector per 8 ns). hvcel2_x1's output floats while its inputs differ (no keeper), at a
  level that the edge which left it floating sets; its numbers hold for a state entered by
  a 50 ps edge (entered by a 0.15 ns edge, A -> Y rises in 134.9 ps at tt, 0.15 ns and
  0.012 pF, where the table says 139.6 ps).
  Pins that move as one (E/EN, a latch's CKA/CKAN/CKB/CKBN) share the energy of their common
  edge evenly, so a tool that adds up the pins' power counts it once.
  Values can be negative (charge pushed back into the supply by the input edge). Hidden
  power is the largest (element-wise over the slews) over every state in which the edge
  switches no output.
- Pin capacitance: charge delivered by the pin's source over each edge (10 ns from it) / VDD
  (slew 0.15 ns, 0.012 pF loads), the pins of its variable moving together, the largest over
  every state (input vector and outputs) from which the variable can flip: one run flips it
  and flips it back, so each run measures from two states (`cellspec._caps_hidden`).
  For a cell with a three-state output its runs use reltol 1e-6 (`sim.CAP_RELTOL`; the
  others 1e-4, as the tables, at half the cost): a three-state output that floats from
  power-up sits at a flat leakage balance, where at the tables' reltol 1e-4 the operating
  point stopped far from it (hvtg_x1 at ff, C low: Y at 1.91 V instead of 0.69 V, C's
  capacitance 3.38 fF instead of 3.23; found by checks/libindep.py).
  `capacitance` is the larger of rise_capacitance and fall_capacitance, so a tool that reads
  it alone never under-loads the net. The state matters: hvdff_tg's D presents 24.6 fF while
  the clock is low (the master transparent, D drives its node through the transmission gate)
  and 2.7 fF while it is high; hvmux2_x1's S 15 to 24 fF by A and B.
- Leakage per input state (`when` over inputs, and the output state for state-holding
  cells), always the supply power of a DC state, on the DC netlist of the extraction
  (`sim.dc_netlist`: nets joined by the extracted wire resistors merged, wire capacitors
  left out, devices with their extracted W, L and junction areas, in a canonical order).
  At DC the wire resistors carry only the pA leakage, so they change nothing but the
  round-off: on the R-C netlist -i(vdd) of hvdecap_16 at tt moved between -0.03 and
  +0.40 pW with the netlist lines shuffled, and a CI run failed the one-arc check on it
  after Magic had renamed resistor nodes. On the DC netlist shuffles move hvdecap_16 by
  0.0006 pW and hvbuf_x2 by 0.0002 pW, and its canonical order gives one deck per
  layout; figures are stated to 0.001 pW (`LEAK_DIGITS`), smaller ones
  are 0, and one below -0.001 pW (power into the supply) stops the run.
  State-independent cells: one operating point per input vector. State-holding cells
  (`sim.leakage_held`): the model's input path to the state is applied by a transient
  and held 2 us; an operating point, at ngspice's default tolerances, starts from every
  net's voltage at its end (`.nodeset`), and its supply power is the figure: 'op' when its
  outputs sit at the model's levels, else 'float' (the C-element without keeper holding
  its output against mixed inputs has no DC level there: the operating point is its
  leakage balance, the state it leaks in for good). hvpplat holding 0 (and rh1/rh2, whose
  slave it is): its node 3 is a weak low behind the always-on PMOS that relaxes on a
  logarithmic time scale; the transient of `build/char/work/hvpplat/tt/leak_held0_path.sp`
  (written by char.py) carried on gives 16.9 uA at 1 us, 9.2 uA at 100 us, 4.1 uA at
  10 ms, 1.0 uA at 1 s and 0.56 uA at 100 s (Q still 0), and the operating point is where
  it ends: 0.56 uA (1.85 uW) at tt. Its equilibrium is flat: Newton stops where its step
  falls below reltol, 1.82 and 1.88 uW apart from two starts (hvdff_rh2 tt), and at a
  tighter reltol it does not converge and ends at Q = 1. Until 2026-12-17 the operating
  point ran with the transient's options (reltol 1e-4), failed there, and the Liberty
  stated the supply power 2 us after the write instead (52.7 uW at tt, 29x the DC
  figure), as it did for hvcel2_x1's held 0, where that figure moved by 10 % with the
  time step (a node still moving draws no leakage but its own charge); the independent
  bench (checks/libindep_seq.py) found both.
  `char.py` prints every state that is not 'op'. Fill and tap: the cell extracted alone
  (no devices). Decap, fill and tap: `dont_touch`, `dont_use` and `is_decap_cell` /
  `is_filler_cell` / `is_tap_cell`. Tie cells: function "1" / "0".
  `char.py --only leakage` measures the leakage states alone and takes every other number
  from lib/ (how lib/ got today's leakage: `python3 bench/char/char.py --only leakage
  --no-lib --jobs 8`, then `make views`).
- Area from the LEF SIZE. Units ns, pF, V, pW (leakage), pJ (internal energy).
- Limits: `default_max_transition` is the largest table slew (2.5 ns); each output's
  `max_capacitance` is the largest table load at which every arc driving it, from the fastest
  table input slew, keeps its output transition within that (so the next stage stays inside
  the tables); `default_max_capacitance` is the smallest of those in the library.
  `nom_voltage` / `nom_temperature` and the operating conditions come from tech/corners.tsv.
- What the measurements show and the tables keep as measured: delays can be negative at slow
  input slews where the output switches before the input reaches 50 % (hvcel2_x1 at 2.5 ns;
  the transmission gate's three-state disable, whose output starts to drift as soon as the
  gate begins to close).

## Checks (make check)

- `fresh`: build/views/*.lib are re-written cheaply (`liberty.py view`: numbers from
  build/char/data where a cell was characterised, else read back from lib/; everything else
  from today's sources) and build/views/tuffslice_hv.v from that; lib/ must be equal byte for
  byte (no dates are written). On a clean clone the numbers come from lib/ itself, so this
  proves only that lib/ follows from its own numbers and today's sources: the structure
  (cells, pins, functions, arcs, groups, limits, header) and the derived entries
  (`capacitance`, `cell_leakage_power`, `max_capacitance`, `default_max_capacitance`). It
  cannot see a wrong number.
- `libchar` (checks/libchar.py, plan `check`): the numbers of lib/ against simulation, with
  the benches of this folder (sim.py) run afresh on the extracted netlists, no cache.
  Measured again and compared value by value (within 1 % of the simulated value, or within
  the unit's floor: 0.1 ps, 0.001 fF, 1 aJ, 0.001 pW; tech/spec.tsv `lib.*`): every point of
  the delay, transition and internal-energy tables, hidden power, pin rise and fall
  capacitances, the leakage of every state. Probed, not searched again: setup/hold table
  points and min_pulse_width, by the search's own pass test at the value minus and plus its
  margin, max(1 %, 4 ps): it must fail below and pass above (a search's bisection costs about
  12 transients a point, a probe 2 and the point's reference). What the plan `check`
  re-simulates, and so what make check proves of the numbers:
  - every shipped cell at every corner: pin capacitances, leakage, min_pulse_width;
  - every cell that is not a flip-flop or latch (kind storage) at every corner: every table
    of every timing arc and hidden power;
  - every cell at tt: every table and hidden power; hvdff_tg at tt: every setup/hold point.
  Not re-simulated by make check, and so not proven by it: the tables and hidden power of
  hvdff_tg, hvpplat, hvseila_imp, hvdff_rh1 and hvdff_rh2 at ss and ff; the setup/hold
  tables of hvdff_tg at ss and ff and of hvpplat, hvseila_imp, hvdff_rh1 and hvdff_rh2 at
  every corner. `make libchar-full` (plan `full`) re-simulates every number of every cell at
  every corner (tech/not-met.tsv lists that make check does not).
- `libchar_judge` (tests/views/test_libchar.py): libchar's verdict on made-up numbers, each
  limit just inside and just past for each unit, every probe verdict, one value off among
  many, the largest deviation in both orders, the limits equal to tech/spec.tsv's.
- `libdamage` (tests/views/test_libdamage.py): the known-answer damage of the fixture
  tests/fixtures/c-r1-lib-damage (a copy of the shared case): each row applied to a copy of
  the Liberty file, re-written from its numbers as `make views` writes one (so `fresh` passes
  on it), must fail libchar (on the results of make check's run), naming the entry; the same
  entries moved by half the relative limit must pass, by twice it must fail.
- `sta` (checks/sta.py): OpenSTA reads each lib with a netlist written from the cell list
  (every shipped cell) and with the hand-written case tests/cases/sta/tuffslice_sta.v (clock
  buffer, three-state bus, flip-flops); no warning, no error, no slew/capacitance violator.
- `specify` (tests/views/test_specify.py): Icarus runs lib/tuffslice_hv.v with -gspecify;
  every arc's output change at its specify delay. Icarus parses but does not run timing
  checks ($setuphold, $width).
- damage kind `lib` (checks/damage.py, tests/cases/damage/cells.tsv): one number of each
  entry type (delay, transition, energy, hidden power, pin capacitance, leakage, setup/hold,
  pulse width), picked at random (seed 2026) anywhere the plan `check` re-simulates, halved
  in a copy of its corner's Liberty file re-written as `make views` writes one: libchar must
  fail on each copy.
- Found by the probes: at ff, hvdff_tg and hvpplat capture a clock pulse as narrow as its own
  ramp (0.1875 ns, the lower end of the pulse-width search), so their ff min_pulse_width is
  that end plus one step of the search (0.189 ns): an upper bound, not the boundary. The probe
  does not run below the search's lower end (sim.py `mpw_floor`, `constraint_floor`).

## Cost (measured on this 8-core machine shared with other engineers; dates below)

- `taskset -c 0,1 python3 bench/char/char.py --fresh --jobs 2 --no-lib` (what `make char` runs,
  nothing from the cache) on the 17 single-height cells and hvdff_tg x 3 corners, 273
  ngspice jobs (2026-12-16): 18 min 37 s wall. The 60 setup/hold row jobs of hvdff_tg take
  most of it (each 20-40 s: 5 points x about 14 transients). With 4 workers on the 8 cores:
  about 8 min. Every shipped cell makes 861 jobs; a setup/hold row job of hvdff_rh1 took
  160 s with 8 workers (2026-12-17). A repeated `make char` only simulates decks whose text
  or included netlist changed (build/char/cache).
- The checks `make check` runs for the views, each `taskset -c 0,1 make -j2 <target>` from
  no stamp: fresh 3.9 s, sta 2.3 s, specify 1.3 s, model 0.9 s (measured 2026-12-16).
- `taskset -c 0,1 python3 checks/libchar.py --plan check --jobs 2` (make check's libchar,
  2026-12-18, the other six cores idle, router benchmark 1.1-1.6 s): 1026 s wall, 2041 s CPU;
  21159 values measured again, 142 probed, 9200 left out, all agree. The damage kind `lib` and tests/views/test_libdamage.py
  reuse its results: seconds.
- The full plan, `taskset -c 2-7 make libchar-full NPROC=6` (2026-12-18, the other two cores
  busy with a CI run, router benchmark 1.1-1.6 s: the slower of the machines of the kind):
  1852 s wall, 10824 s CPU (180 min); 27159 values measured again, 3342 probed, all agree.
  The setup/hold probes of hvdff_rh1 and hvdff_rh2 take about half of it (by the wall times
  of their decks), the tables and hidden power a third; on 2 cores it would take more than
  the CI's hour alone, so make check runs the plan `check`.
- Before bench/spice.py's `set num_threads=1` was used here, the same jobs ran about 13x
  slower in parallel (OpenMP threads of several ngspice processes fighting for the cores).

## Against an independent measurement (requirement: one per cell)

`python3 bench/char/crosscheck.py` (tt, lib/tuffslice_hv_tt.lib): bench/figures.py's own walk
(other sensitisation, mean over the states it meets, its own decks) against the Liberty
tables interpolated at its edge and load; bench/func.py's DC tests for tie, decap, fill, tap.

```
crosscheck tuffslice_hv_tt.lib at 0.1 ns / 0.01 pF:
  hvinv_x1 A->Y: rise lib 68.4 / figures 68.6 ps, fall lib 80.9 / figures 79.3 ps; mean +1.0 %
  hvinv_x4 A->Y: rise lib 42.6 / figures 42.9 ps, fall lib 48.8 / figures 48.4 ps; mean +0.2 %
  hvbuf_x2 A->Y: rise lib 155.1 / figures 153.2 ps, fall lib 154.8 / figures 152.4 ps; mean +1.4 %
  hvtinv_x1 A->Y: rise lib 134.2 / figures 134.9 ps, fall lib 157.3 / figures 157.5 ps; mean -0.3 %
  hvtg_x1 A->Y: rise lib 41.7 / figures 43.0 ps, fall lib 45.1 / figures 45.2 ps; mean -1.7 %
  hvcel2_x1 A->Y: rise lib 122.4 / figures 120.3 ps, fall lib 107.7 / figures 106.1 ps; mean +1.6 %
  hvcel2_x1 B->Y: rise lib 123.9 / figures 123.6 ps, fall lib 152.0 / figures 150.5 ps; mean +0.7 %
  hvdcb_x2 CLK->CKA: rise lib 200.8 / figures 200.0 ps, fall lib 195.7 / figures 195.4 ps; mean +0.3 %
  hvdcb_x2 CLK->CKAN: rise lib 98.5 / figures 96.5 ps, fall lib 114.9 / figures 112.9 ps; mean +1.9 %
  hvdcb_x2 CLK->CKB: rise lib 199.2 / figures 198.2 ps, fall lib 191.9 / figures 191.5 ps; mean +0.4 %
  hvdcb_x2 CLK->CKBN: rise lib 99.7 / figures 97.7 ps, fall lib 116.8 / figures 114.7 ps; mean +1.9 %
  hvtiehi HI: Liberty function "1", func.py HI = 3.2917 V (8.26 mV from the rail, 1 MOhm load): agrees
  hvtielo LO: Liberty function "0", func.py LO = 0.0050 V (4.96 mV from the rail, 1 MOhm load): agrees
  hvdecap_8: leakage lib 0 pW, func.py 0 pW
  hvdecap_16: leakage lib 0 pW, func.py 0 pW
  hvtap: leakage lib 0 pW, func.py extracted alone: 0 devices
  hvfill_1: leakage lib 0 pW, func.py extracted alone: 0 devices
  hvfill_2: leakage lib 0 pW, func.py extracted alone: 0 devices
  hvfill_4: leakage lib 0 pW, func.py extracted alone: 0 devices
  hvfill_8: leakage lib 0 pW, func.py extracted alone: 0 devices
  hvdff_tg CLK->Q: rise lib 405.3 / figures 408.6 ps, fall lib 409.3 / figures 414.0 ps; mean -1.0 %
  hvseila_imp CKA->Y: rise lib 572.7 / figures 573.2 ps, fall lib 509.3 / figures 509.8 ps; mean -0.1 %
  hvseila_imp D->Y: rise lib 629.4 / figures 632.6 ps, fall lib 539.4 / figures 541.5 ps; mean -0.5 %
  hvpplat CKA->Q: rise lib 252.9 / figures 250.9 ps, fall lib 294.2 / figures 291.8 ps; mean +0.8 %
  hvpplat D->Q: rise lib 329.8 / figures 328.7 ps, fall lib 325.5 / figures 324.6 ps; mean +0.3 %
  hvdff_rh1 CLK->Q: rise lib 753.4 / figures 755.0 ps, fall lib 644.7 / figures 644.4 ps; mean -0.1 %
  hvdff_rh2 CLK->Q: rise lib 606.4 / figures 610.2 ps, fall lib 600.5 / figures 602.8 ps; mean -0.5 %
```

Every delay agrees within 2 % (the Liberty keeps the worst state of each arc, figures.py the
mean of the states its walk meets); tie functions agree with the measured levels; decap
leakage agrees (0 within 0.001 pW; both are operating points on the DC netlist, so this
only confirms the bookkeeping); fill and tap have no devices and 0 leakage. (Run of
2026-12-16 after the leakage re-measurement, `python3 bench/char/crosscheck.py --jobs 6`.)

## Headline numbers (lib/, from `make char`)

- hvinv_x1 tt, A -> Y at 0.15 ns input slew and 0.012 pF (about FO1): cell_rise 86.3 ps,
  cell_fall 97.6 ps, transitions 107 / 111 ps; A capacitance 11.5 fF.
- hvdff_tg tt at 0.15 ns data and clock slews: setup 0.019 ns (D falling; D rising -0.012
  ns), hold 0.097 ns (D rising; D falling 0.030 ns); CLK -> Q at 0.15 ns / 0.012 pF 416 ps
  rise, 420 ps fall; min pulse width 262 ps high (capturing a 0), 193 ps low; CLK 11.3 fF,
  D 24.6 fF (the clock low, the master transparent; 2.7 fF with it high).

