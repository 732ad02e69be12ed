# Hardened latch and flip-flop topologies at schematic level

Status: both open requirements are met at schematic level (ngspice 45, IHP SG13G2
`sg13_hv_nmos`/`sg13_hv_pmos`, PSP models from `cornerMOShv.lib`, corners tt and ss of
`tech/corners.tsv`). Nothing here has been checked on an extracted layout yet.

* `hvseila_imp` holds at every storage node, both stored values, both pulse shapes, tt and
  ss, up to the 1000 fC ceiling; `hvseila_ref` (the same netlist with the two SIB gates
  swapped, proved by a netlist comparison) upsets at both vulnerable nodes in both corners:
  at Z from 59.4 fC (ss) / 75.8 fC (tt), at Y from 221 fC (ss) / 172 fC (tt) with the double
  exponential (at ss with eq. (1) it recovers from a Y strike up to 1000 fC, 5.2).
* `hvdff_rh1` and `hvdff_rh2` hold at every storage node in all four (DATA, CLK) states, both
  pulses, tt and ss, up to 1000 fC, and so does `hvpplat` on its own. The baseline TGFF upsets
  from 50 fC, so the ceiling is 20x its lowest upset charge.
* A strike on either internal clock chain of rh1/rh2 never upsets them (with D at the opposite
  value, so that an opened latch would show); with both halves wired to one chain (planted
  fault) the chain-A strikes upset them from 175 fC (rh1) / 138 fC (rh2), and the TGFF's
  single chain from 102 fC.
* `hvpplat` static current with D = 0 stored (node 3 at the pass device's weak low): 17 uA
  1 us after the write, 9.9 uA after 100 us, 4.2 uA after 10 ms, 1.0 uA after 1 s, still
  falling (tt); at ss 5.6 uA after 1 us and 3.0 uA from 100 us on (node 3 at its
  equilibrium). Without the node-3 NMOS stack 2.1-3.8x more. With D = 1 it is leakage only
  (below 0.3 nA).

Every figure below names the command that produced it; all commands run from the repository
root (`make -C bench/topology <target>` runs them) and write only under `build/topology/`.
The strikes run on the project's one strike engine, bench/seu (section 4). Measured with
JOBS=2 (two ngspice processes) on this shared 8-core machine under a load average of 2-8 from
other work (`wall_s`, `cpu_s` of each results file): latch 351 s wall (683 s CPU), pplat
107 s (211 s), tg 302 s (598 s), rh 2021 s (3971 s), clock 1358 s (2683 s), i.e. the strike
part of `make -C bench/topology matrix` about 69 min wall and 136 min CPU (about 68 min on an
idle 2-core machine, an estimate from the CPU time); the full plan bisects Qcrit as well as
the upset charge and the 3.0 ns figure, to 2 %.
`make -C bench/topology misc`: 4 min 50 s wall on 2 cores. Neither is part of `make check`;
both exit non-zero when an assertion fails. What `make check` runs of this is the check plan
of bench/seu (reports/seu.md): the same assertions (ref, hold, clock, planted faults 1 and 2)
on a coarser grid, plus the stalled-run retry test.

## 1. Cells and device counts

| cell | devices (N+P) | role |
|---|---|---|
| `hvseila_imp` | 32 (16+16) | improved SEILA latch, master of rh1/rh2 |
| `hvseila_ref` | 32 (16+16) | the original SEILA wiring of the same netlist; test cell, never shipped |
| `hvpplat` | 26 (13+13) | hardened secondary latch with an always-on PMOS pass device per half |
| `hvdff_tg` | 22 (11+11) | plain TG master-slave DFF, the baseline (unchanged) |
| `hvdff_rh1` | 64 (32+32) | DCB 8 + hvseila_imp 32 + TIA2 4 + TGB 2 + hvpplat storage 16 + Q inverter 2 |
| `hvdff_rh2` | 62 (31+31) | rh1 with the 2-device TG `TGA` (from X1) instead of the 4-device `TIA2` |

Device ratio to the TGFF: rh1 64/22 = 2.91, rh2 62/22 = 2.82 (the paper's area ratios are
2.00 and 2.05; ours pay for a slave that also holds, see 2.4). Every device: L = 0.45 um,
one finger, W on the 0.005 um grid, NMOS 0.3-1.0 um (the 1.0 um band of `tech/row.cfg`),
PMOS <= 3.5 um, NMOS bulk VSS, PMOS bulk VDD, X-form lines (`misc.py netlist`, section 5.8).
No NMOS is narrower than 0.3 um: below it the kit's hv NMOS model turns stronger instead of
weaker (1.93 mA/um at W = 0.15 um against 0.58 mA/um at 0.3 um, tt, Vgs = Vds = 3.3 V; a DC
operating point on the bare device, scratch deck, not kept).

### 1.1 Device and node changes against the starting schematics (for the layout recipes)

Names of kept devices are unchanged; "gate" and "W" list what changed on them.

* `hvseila_imp`, `hvseila_ref` (also the master inside rh1/rh2): the inverter N1 -> Z became the
  C-element CE4 (N1, X2) -> Z. `XMP15` now drains to the new node `C4P` (W 1 -> 3.5),
  `XMN15` to the new node `C4N` (W 0.3); new `XMP15B` (Z X2 C4P, W 3.5) and `XMN15B`
  (Z X2 C4N, W 0.3). Widths changed: XMP5/XMP6 2.5 -> 2.7, XMN7/XMN8 0.5 -> 1.0, XMP9/XMP10
  3.5 -> 2.5, XMN9/XMN10 0.6 -> 1.0, XMP11/XMP12 0.45 -> 0.3, XMP13/XMP14 3.5 -> 1.5,
  XMN13/XMN14 1.0 -> 0.5.
* `hvpplat`: XMP1/XMP2/XMN1/XMN2 (TIA), XMP4 (PPASS A), XMP7/XMN7 (Q) unchanged;
  XMP3 W 3.5 -> 2; XMN3 gate S1 -> S4; XMP5 gate S3 -> S5; XMP6 gate CKB -> CKA; XMN6 gate
  CKBN -> CKAN; XMN5/XMN4 W 1 -> 0.5. New: XMP8 XMP9 XMN9 XMN8 (TIB, nodes TBP TBN), XMP10
  XMN10 (INV5), XMP11 (PPASS B), XMP12 XMP13 XMN13 XMN12 XMN11 (SIB, nodes GP GN1 GN2); new
  storage nodes S4 S5 S6.
* `hvdff_rh1`: DCB XMP16-19/XMN16-19 unchanged; master as hvseila_imp above. TIA2 keeps
  XMP20 XMP21 XMN21 XMN20 (W 3.5/1 -> 2/0.6) but XMN20's gate is now V (was Y). Slave: XMP22
  W 3.5 -> 2; XMN22 gate S1 -> S4; XMP24 gate S3 -> S5; XMP25 gate CKB -> CKA; XMN25 gate
  CKBN -> CKAN; XMN24/XMN23 W 1 -> 0.5; XMP23, XMP26/XMN26 unchanged. New: XMN28 XMP28 (TGB),
  XMP30 XMN30 (INV5), XMP31 (PPASS B), XMP32 XMP33 XMN33 XMN32 XMN31 (SIB2, nodes GP GN1 GN2).
* `hvdff_rh2`: as rh1; its TG keeps XMN20 XMP20 (X1 <-> S1).
* No node was renamed. New nodes: C4P C4N (latch and FFs), S4 S5 S6 GP GN1 GN2 (hvpplat and
  FFs), TBP TBN (hvpplat).

## 2. Topologies

### 2.1 hvseila_imp (improved SEILA latch)
Transparent while CKA = CKB = 0 (CKAN = CKBN = 1), holds while CKA = CKB = 1; as the master of a
positive-edge FF the pins take CKA = CKB = CLK. X1 = X2 = N1 = !D, Y = V = Z = D; the output is Y.

```
TIA  D -> X1        tristate inverter, half A pair (on while CKA=0)      P 3.5 / N 1
TIB  D -> X2        tristate inverter, half B pair (on while CKB=0)      P 3.5 / N 1
SIA  -> X1          clocked split inverter (on CKA=1): P gate Y, N gate Z  P 2.7 / N 1
SIB  -> X2          clocked split inverter (on CKB=1): P gate Z, N gate Y  P 3.5 / N 1
CE1  (X1,X2) -> Y   C-element, the output                                 P 2.5 / N 1
CE2  (X1,X2) -> V   C-element, low threshold                              P 0.3 / N 1
CE3  (Y,V)   -> N1  C-element                                             P 1.5 / N 0.5
CE4  (N1,X2) -> Z   C-element, strong pull-up, weak pull-down             P 3.5 / N 0.3
```

The vulnerable nodes Y (C-element output) and Z each drive one gate of each split inverter.
Improved wiring: Y drives SIA's PMOS and SIB's NMOS, Z SIA's NMOS and SIB's PMOS, so a pulse
on either node turns on a device in only one split inverter: only one of X1, X2 moves, and
every gate that reads X1 and X2 together is a C-element (CE1, CE2), which ignores a single
moving input. Z is driven by CE4 (N1, X2), so no single node drives Z on its own either.

### 2.2 hvseila_ref (original wiring, test cell)
The same netlist except the gates of `XMP7` (Y instead of Z) and `XMN7` (Z instead of Y):
Y then drives both split inverters' PMOS and Z both NMOS, the flaw the paper describes.
`python3 bench/topology/misc.py netlist` proves it device by device (5.8).

### 2.3 Why this topology (what changed and why)

**The fight level.** When a node that drives a split inverter is struck, that inverter's
PMOS and NMOS are both on and its output X settles at a fight level set by the two devices.
In the reference wiring a Y hit (Y holding 1) pulls both X up, a Z hit (Z holding 0) pulls
both X down, through the same devices in both cases.

**Why the earlier netlist upset the reference only at Y.** The reference fails at Y when both X
rise above the threshold of CE2 (V falls, then N1 and Z follow), and at Z when both X fall
below the threshold of CE1 (Y rises). The improved latch, struck at Y while Y = 0, is left
with X1 = 1, X2 at SIB's fight level and Y floating high: only CE1's NMOS stack, gated by X2,
brings Y back, so SIB's fight level must stay well above the NMOS threshold. With a plain
inverter N1 -> Z, Z is restored within a few hundred ps after a Z strike, so the reference could
only fail at Z if Y flipped within that time, which needs a low X2 fight level: the same
level that leaves the improved latch stuck. Sizing alone did not resolve it (about 60 sizing
variants were run on scratch copies, not kept; the previous engineer's section 7 had reached
the same point).

**The change: Z = CE4(N1, X2).** In the reference, a Z strike pulls X2 down (through SIB's
NMOS), and X2 is an input of CE4, whose weak NMOS stack is what restores Z: Z stays high long
enough for Y to flip, a regenerative failure that does not depend on how short the pulse is.
In the improved latch a Z strike never touches X2 (Z drives SIB's PMOS: Z high turns it off),
and a Z strike to 0 raises X2 only through SIB's PMOS against its NMOS, where CE4's strong
PMOS stack restores Z. So the weak pull-down costs the improved latch nothing and exposes
the reference. X1 would not do: Z drives SIA's NMOS, so X1 moves with Z in the improved
latch too. Cost: 2 devices (32 instead of 30). CE1's NMOS could then be widened to 1.0 um
(faster recovery from the stuck-Y case above), and CE1's PMOS narrowed to 2.5 um so that the
reference still fails at Y under the short pulse.

### 2.4 hvpplat (hardened secondary latch)
Transparent while CKA = CKB = 1, holds while CKA = CKB = 0. S1 = S4 = !D, S2 = S5 = D, S3 = S6 = D.

```
half A                                           half B
TIA   D -> S1 (on CKA=1)        P 3.5 / N 1      TIB   D -> S4 (on CKB=1)          P 3.5 / N 1
INV2  -> S2: P gate S1, N gate S4   P 2 / N 1    INV5  -> S5: P gate S4, N gate S1   P 2 / N 1
PPASSA S2 <-> S3, gate VSS       P 1             PPASSB S5 <-> S6, gate VSS         P 1
SIA   -> S1 (on CKA=0): P gate S5,               SIB   -> S4 (on CKB=0): P gate S2,
      pull-down = clock N + 2 N gated by S3            pull-down = clock N + 2 N gated by S6
      P 2 / clock N 1 / node-3 N 0.5                   same
INVQ  S1 -> Q                    P 3.5 / N 1
```

The four nodes S1, S2, S4, S5 form a DICE-like ring: every one is driven by a split inverter
whose PMOS and NMOS gates come from two different nodes, so one wrong node turns on only one
device in each of the two inverters it drives and is restored by the other node. What makes it
hvpplat is kept in each half: the always-on PMOS pass device on the feedback path (S2 -> S3,
S5 -> S6; a 1 -> 0 pulse from an NMOS hit on S2/S5 reaches node 3 only down to about |Vtp|),
and the NMOS stack gated by node 3 in the restoring inverter, which limits the static current
that node 3's weak low causes (5.6). The node-3 NMOS are 0.5 um: the weak low (1.27 V 1 ns
after a write at tt, still 0.95 V 100 us later, 0.70 V after 1 s; 5.6) half-opens
them, and at 1.0 um they discharged a node whose PMOS had been turned off by a strike on its
neighbour (an S2 strike flipped the slave at 1000 fC, tt, scratch run, not kept).
Each half is written and restored only on its own clock chain, so one chain opening alone
forces one node and the ring restores it (5.5). Cost: 26 devices instead of 14.

### 2.5 hvdff_rh1 / hvdff_rh2
One CLK pin, two independent buffer chains (as `hvdcb_x2`, devices XMP16-19/XMN16-19):
chain A (CKAN, CKA) clocks half A (master TIA/SIA, slave TIA2/TGA and SIA2), chain B
(CKBN, CKB) clocks half B (master TIB/SIB, slave TGB and SIB2). Master = hvseila_imp
device for device, CKA = CKB = CLK. Slave = hvpplat storage (16 devices) and Q = INV(S1).
Between the latches, on while CLK = 1:

* rh1 `TIA2` -> S1 (chain A): a tristate inverter whose PMOS is gated by Y and whose NMOS is
  gated by V (Y = V = D). With a plain TI from Y, a strike that holds Y high (Y held at the
  rail for about 1.2 ns by a 1000 fC double-exponential pulse at ss, then restored by CE1)
  dragged the transparent slave along and S1 was still wrong 2 ns after the strike (scratch
  run, not kept). With the split input, Y wrong and V right switch both TI devices off and S1
  keeps its value; a V strike likewise leaves Y right.
* rh2 `TGA` X1 -> S1 (chain A): the paper's "extra connection on the primary latch's
  tristate inverter": X1 is the output of the master's TIA, X1 = !D, so S1 keeps rh1's
  polarity; 2 devices instead of TIA2's 4.
* both `TGB` N1 -> S4 (chain B): N1 = !D is CE3's output, which a Y or V strike leaves
  floating at its right value, so no single master strike disturbs both slave inputs.

`misc.py netlist` checks that rh2 = rh1 - 2 devices and that the only difference is TIA2
(XMP20 XMP21 XMN20 XMN21) against TGA (XMN20 XMP20 between X1 and S1).

### 2.6 Building blocks (unchanged)
`hvtinv_x1` (complementary enables, no internal enable inverter), `hvtg_x1`, `hvcel2_x1`
(no keeper; floating hold 5.7), `hvdcb_x2`. The latch and flip-flop schematics are flat (no
subcircuit calls), so LVS sees single devices.

## 3. Verilog models
`cells/<cell>/<cell>.v`, hand-written, pins and polarity in the header: hvseila_imp/ref
(Y = D while both clock pairs are transparent, else hold), hvpplat (Q = D while both pairs
are transparent, else hold), hvdff_rh1/rh2 (Q <= D at the rising CLK edge). They replace the
drafts in `bench/seu/dev/`, which are deleted (same function; bench/seu prefers a cell's own
model). A one-pair glitch does not write the hardware (5.5), so the latch models require
both pairs; hvpplat's Q may glitch while one pair is open, which the model does not show.

## 4. Strike model and benches

The strikes run on the project's one strike engine, `bench/seu` (the same engine as the SEU
proof, reports/seu.md: dut.py, engine.py, pulses.py, faults.py, check.py); the schematic-level
bench of the first version (`bench/topology/upset.py`, `table.py`) is gone, and its figures
are re-measured below on the engine. `bench/topology/Makefile` runs
`bench/seu/seu.py --plan full --source schematic --corners tt,ss --hits sensitive
--latch-states hold` per group of cells, then the assertions of `bench/seu/check.py` on the
results (exit 1 on FAIL); the tables are `python3 bench/seu/report.py --tables [--compact]
<results.json>`. What is not a strike stays in `bench/topology/misc.py` (on the engine's
deck head, bench/spice.py's runner and dut.py's readers).

* Netlist: the cell's LVS schematic (`--source schematic`, also for the laid-out hvdff_tg:
  this is the schematic-level work), included unchanged; storage nodes and drain types from
  `cells/<cell>/nodes`, node polarity from the schematic's `* Polarity :` line, expected
  outputs from the cell's Verilog model.
* States (bench/seu/dut.py): (DATA, CLK); the opposite value is written first, then DATA (about
  3 ns per phase); latches are struck in their holding states only (`--latch-states hold`),
  with D switched to !DATA after the latch closed (it must be ignored); flip-flops in all four
  states with D = DATA throughout (the paper's test). The strike starts 1.5 ns after the last
  clock edge of a CLK = 0 state (10.5 ns); every storage node and the output are judged 2.5
  and 3.0 ns after the onset against the golden run by the engine's criterion, stated once in
  reports/seu.md (Method) from bench/seu/engine.py (criterion_text), its looks and limits in
  tech/spec.tsv: the output wrong at 3.0 ns is an upset; a run with any node wrong, different
  between the two looks (not settled) or within 15 % VDD of VDD/2 (undecided) there while
  its output is right is judged again 8.0 and 8.5 ns after the onset by the same tests, and
  holds if everything is right, settled and decided by then (a late recovery; the per-cell
  line of each table counts them). The tables of section 5 were re-made under this
  criterion; it differs from the first version of the engine, which judged again only runs
  whose nodes were unsettled or undecided, in the reference latch's Y entries (5.2). Output load 2 fF.
* The golden runs are checked (output as the model says, every storage node at the value the
  polarity gives, within 10 % VDD of its rail, unchanged until the last look; a node without
  the drain that pulls it to its value, hvpplat's node 3 holding 0, only on its side of
  VDD/2); a failing golden run is a bench error and fails the assertion.
* Hit type: a node holding 1 loses charge to VSS (NMOS drain hit, N), a node holding 0 gains it
  from VDD (PMOS drain hit, P) (`--hits sensitive`), applied only if the node has a drain of
  that type (S3/S6 holding 1 have no NMOS drain: n/a).
* Pulse shapes (bench/seu/pulses.py): eq. (1) of the paper with T = 50 ps (`eq1`) and a double
  exponential tr = 10 ps, tf = 200 ps (`dexp`). 130 nm bulk thick-oxide junctions are deeper
  and lighter doped than the paper's 65 nm ones, so collection is slower than its T = 20 ps;
  the double exponential adds the diffusion tail and is the harder case for redundant latches
  (it holds the struck node for longer).
* Bias-dependent source: the drains cannot carry a pure mA current source (forward current
  of a 1 um NMOS drain 5.6 / 23 / 77 / 150 uA at 0.6 / 0.8 / 1.0 / 1.2 V below VSS, tt;
  `python3 bench/topology/misc.py junction --corners tt,ss`), so the source stops delivering
  once its junction is forward biased beyond 0.6 V (50 mV smooth cut). The quoted charge is
  the pulse's nominal charge; the struck-site range of every run is logged (-0.86 .. 4.11 V
  over the latch, hvpplat and TGFF runs of 5.1-5.3).
* Charge search: a grid (20, 50, 100, 200, 500, 1000 fC for the hardened cells; from 5 fC for
  the TGFF), then bisection of the crossing charge (Qcrit) and of the upset charge to 1 fC or
  2 %. A run that stops ("timestep too small", aborted, singular matrix) or misses a
  measurement is repeated with step caps of 25 ps, 10 ps (trapezoidal rule), 1 ps and 0.25 ps
  (engine.LADDER; `python3 tests/seu/test_ladder.py`, in make check, asserts it); one that
  still does not finish is an error and fails the assertion.
* Assertions (`bench/seu/check.py`, exit 1): `hold` - hvseila_imp, hvpplat, hvdff_rh1,
  hvdff_rh2 hold at every case up to the 1000 fC ceiling; `ref` - hvseila_ref upsets at Y
  struck from 1 and at Z struck from 0 at every corner (with at least one pulse shape; the
  cases that hold are listed); `clock` - the flip-flops' clock-net test (5.5). `misc.py` prints
  PASS/FAIL per item and exits 1 on any FAIL.

## 5. Results

### 5.1 Baseline: hvdff_tg
Command: `make -C bench/topology tg` (= `python3 bench/seu/seu.py --plan full --source schematic
--corners tt,ss --hits sensitive --latch-states hold --cells hvdff_tg --grid
5,10,20,50,100,200,500,1000 --out build/topology/tg`), table by `python3 bench/seu/report.py
--tables build/topology/tg/results.json`. Entries: lowest upset charge in fC (Qcrit / upset in
the full table); `>1000` = held at every charge run; `-` = the hit does not push this node
away from its value in that state.

| state | node | hit | ss dexp | ss eq1 | tt dexp | tt eq1 |
|---|---|---|---|---|---|---|
| d0c1 | M1 | P | **70.3** | **53.1** | **93.8** | **64.8** |
| d0c1 | M2 | N | **214** | **148** | **303** | **191** |
| d0c1 | M3 | P | **102** | **71.1** | **131** | **85.9** |
| d0c1 | S1 | N | **275** | **703** | **402** | **984** |
| d0c1 | S2 | P | >1000 | >1000 | >1000 | >1000 |
| d0c1 | S3 | N | >1000 | >1000 | >1000 | >1000 |
| d1c1 | M1 | N | **67.2** | **50** | **93.8** | **62.5** |
| d1c1 | M2 | P | **191** | **134** | **252** | **166** |
| d1c1 | M3 | N | **103** | **73.4** | **142** | **92.2** |
| d1c1 | S1 | P | **233** | **312** | **294** | **212** |
| d1c1 | S2 | N | >1000 | >1000 | >1000 | >1000 |
| d1c1 | S3 | P | >1000 | >1000 | >1000 | >1000 |
| d1c0 | M1 | N | >1000 | >1000 | >1000 | >1000 |
| d1c0 | M2 | P | >1000 | >1000 | >1000 | >1000 |
| d1c0 | M3 | N | >1000 | >1000 | >1000 | >1000 |
| d1c0 | S1 | P | **82.8** | **61.7** | **109** | **75** |
| d1c0 | S2 | N | **156** | **156** | **223** | **134** |
| d1c0 | S3 | P | **117** | **90.6** | **152** | **100** |
| d0c0 | M1 | P | >1000 | >1000 | >1000 | >1000 |
| d0c0 | M2 | N | >1000 | >1000 | >1000 | >1000 |
| d0c0 | M3 | P | >1000 | >1000 | >1000 | >1000 |
| d0c0 | S1 | N | **74.2** | **55.5** | **103** | **70.3** |
| d0c0 | S2 | P | **128** | **103** | **175** | **106** |
| d0c0 | S3 | N | **116** | **87.5** | **159** | **103** |

Lowest upset charge: **50 fC** (M1, D = 1, CLK = 1, ss, eq. (1)). The ceiling of 1000 fC is
20x that. (On its extracted netlist the TGFF upsets from 61.7-65 fC: reports/seu.md.)

### 5.2 Improved and reference latch
Command: `make -C bench/topology latch` (= `python3 bench/seu/seu.py --plan full --source
schematic --corners tt,ss --hits sensitive --latch-states hold --cells hvseila_imp,hvseila_ref
--grid 20,50,100,200,500,1000 --out build/topology/latch`, then `python3 bench/seu/check.py ref`
and `check.py hold --cells hvseila_imp` on `build/topology/latch/results.json`); tables by
`python3 bench/seu/report.py --tables [--compact] build/topology/latch/results.json`.
Verdicts: `seu ref: PASS: hvseila_ref (schematic) upsets at Y (N hit) and Z (P hit) at every
corner (59.375..664.062 fC; held to the ceiling: Y N ss eq1)`, `seu hold: PASS: hvseila_imp
(schematic) hold in all 48 cases up to 1000 fC (upset = output wrong 3.0 ns after the strike, or
a storage node or the output not yet right, settled and decided at 2.5/3.0 ns and still not at
8.0/8.5 ns (a late recovery holds); runs held by a late recovery: none)`. The latches hold while CKA = CKB = 1, so their
holding states are d0c1 and d1c1.

**hvseila_imp**: every entry `>1000` (each entry = all four corner/pulse runs):

| state | X1 | X2 | Y | V | N1 | Z |
|---|---|---|---|---|---|---|
| d0c1 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 |
| d1c1 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 |

**hvseila_ref** (the 10 other rows are `>1000` in all four runs; nodes wrong at the upset
charge in brackets):

| state | node | hit | ss dexp | ss eq1 | tt dexp | tt eq1 |
|---|---|---|---|---|---|---|
| d0c1 | Z | P | **59.4** (all six) | **523** (X1+Y, X2 undecided) | **75.8** (all six) | **664** (X1+X2+Y) |
| d1c1 | Y | N | **221** (all six; 3.0 ns figure 142: from there N1, from 200 fC also V and Z, are not clean at 3.0 ns and right again by 8.0 ns, up to 219 fC) | >1000 | **172** (all six) | **641** (all six; at 633 fC V, N1, Z are wrong at 3.0 ns and right again by 8.0 ns) |

At ss with eq. (1) the reference recovers from a Y strike at every charge up to 1000 fC:
every node is right 2.5 and 3.0 ns after the strike (`build/topology/latch/runs.tsv`). The
first version's bench judged once, 2.0 ns after the strike, and counted N1 still on its way
back as an upset (841 fC there). So the `ref` assertion asks for an upset at Y and at Z at
every corner with at least one pulse shape, as that bench did, and lists the case that holds.

Forcing (the limit of a very long strike: Y or Z tied to the wrong rail through 1 ohm for
1 ns, `python3 bench/topology/misc.py force --corners tt`): the reference flips for Y forced
to 0 (D = 1) and Z forced to 1 (D = 0); the improved latch recovers in all four cases.

### 5.3 hvpplat
Command: `make -C bench/topology pplat` (same engine options, grid and corners; then
`check.py hold --cells hvpplat`). Verdict `seu hold: PASS: hvpplat (schematic) hold in all 40
cases up to 1000 fC (upset = ...; runs held by a late recovery: none)` (the criterion as in 5.2). hvpplat holds while CKA = CKB = 0 (d1c0, d0c0):

| state | S1 | S2 | S3 | S4 | S5 | S6 |
|---|---|---|---|---|---|---|
| d0c0 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 |
| d1c0 | >1000 | >1000 | n/a | >1000 | >1000 | n/a |

### 5.4 Flip-flops
Command: `make -C bench/topology rh` (= `python3 bench/seu/seu.py --plan full --source schematic
--corners tt,ss --hits sensitive --latch-states hold --cells hvdff_rh1,hvdff_rh2 --grid
20,50,100,200,500,1000 --out build/topology/rh`, then `check.py hold --cells
hvdff_rh1,hvdff_rh2`), table by `python3 bench/seu/report.py --tables --compact
build/topology/rh/results.json`. Verdict: `seu hold: PASS: hvdff_rh1 (schematic), hvdff_rh2
(schematic) hold in all 352 cases up to 1000 fC (upset = ...; runs held by a late recovery:
none)` (the criterion as in 5.2): on the schematics no run of either flip-flop needs the late
looks; on the extracted hvdff_rh1 node V does (reports/seu.md, Late recoveries). Both flip-flops, each entry = all four
corner/pulse runs:

| state | X1 | X2 | Y | V | N1 | Z | S1 | S2 | S3 | S4 | S5 | S6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d0c1 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 |
| d1c1 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | n/a | >1000 | >1000 | n/a |
| d1c0 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | n/a | >1000 | >1000 | n/a |
| d0c0 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 | >1000 |

The paper's own flip-flops had a finite Qcrit in the CLK = 0 states (its Tables 4-5:
14.8-23.8 fC NMOS, 7.4-8 fC PMOS); with the DICE-like slave ours hold there as well.

### 5.5 Clock-chain glitch test
**Flip-flops** (the chains are inside the cell, so a strike on a chain node is the glitch):
`make -C bench/topology clock` (= `python3 bench/seu/seu.py --plan full --source schematic
--corners tt,ss --hits sensitive --latch-states hold --cells hvdff_rh1,hvdff_rh2,hvdff_tg
--clocks-only --grid 100,300,1000 --out build/topology/clock`, then `python3
bench/seu/check.py clock`): the DUT `<cell>_clock` is struck on the internal clock nets the
engine finds in the netlist (the inverter chains from CLK: CKA, CKAN, CKB, CKBN; TGFF: CK,
CKN) in all four states, tt and ss, both pulses, 100-1000 fC. D goes to the opposite value
0.3 ns after the falling edge of a CLK = 0 state (3.3 ns after the rising edge of a CLK = 1
state) and the strike comes 5.2 ns after that (`CLOCK` in bench/seu/dut.py; every node
settled, checked on the golden run), so a latch that opens shows. (A first version struck
2.2 ns after the change; on the extracted hvdff_rh1/rh2 the master's V and Z were then still
0.7-1.6 V from their rail. The figures below were re-made on the 5.2 ns timeline and the
criterion of section 4; three entries of rh1_1chain moved by 3 fC.) Planted fault 3 (bench/seu/faults.py): `hvdff_rh1_1chain`
/ `hvdff_rh2_1chain`, copies of the netlist the engine uses in which every chain-B clock
input is moved to chain A (both halves on chain A; the chain-B buffers stay and drive
nothing), struck on CKA and CKAN. Verdict: `seu clock: PASS: hvdff_rh1 (schematic), hvdff_rh2
(schematic) hold under strikes on their clock nets up to 1000 fC; the one-chain copies flip at
every corner and pulse (137.5..259.375 fC)`. Tables by `python3 bench/seu/report.py --tables
--compact build/topology/clock/results.json` (lowest upset charge over the four corner/pulse
runs):

* `hvdff_rh1_clock`, `hvdff_rh2_clock`: `>1000` in all 64 cases each.
* Planted fault, lowest per corner and pulse: rh1_1chain 175 (tt eq1), 259 (tt dexp),
  175 (ss eq1), 203 fC (ss dexp); rh2_1chain 163, 250, 138, 194 fC. The flips write the slave
  nodes and Q (most also the six master nodes; in one ss eq1 case of rh1_1chain S1 is still
  moving at 3.0 ns), except rh1_1chain's d0c1 CKAN flips, which leave the master's X1 and Y
  wrong while Q is still right. Per state and struck net:

| state | rh1_1chain CKAN | rh1_1chain CKA | rh2_1chain CKAN | rh2_1chain CKA |
|---|---|---|---|---|
| d0c1 | **291** | >1000 | **738** | >1000 |
| d1c1 | **222** | **253** | **219** | **256** |
| d1c0 | **209** | >1000 | **194** | >1000 |
| d0c0 | **231** | **175** | **175** | **138** |

* TGFF (one chain, for comparison): upset from 102 fC:

| state | CKN | CK |
|---|---|---|
| d0c1 | **106** | **111** |
| d1c1 | **102** | >1000 |
| d1c0 | **147** | **519** |
| d0c0 | **122** | **106** |

The same test runs in `make check` on the check plan (bench/seu/seu.py --plan check: grid
30, 100, 300, 1000 fC, upset charge to 10 %; `check.py clock`), beside planted fault 2 (the
latch with both halves on one hvdcb_x2 chain, `check.py fault2`).

**Latches** (clock pins from ideal sources; the glitch is applied to the pins):
`python3 bench/topology/misc.py glitch --corners tt,ss`: after the hold value is written, D
flips, then pair A alone or pair B alone is switched to its transparent levels for 0.2, 0.5,
1.0 or 2.0 ns: hvseila_imp and hvpplat held in all 64 cases. Planted fault, both pairs at
once: both latches took the new D for every glitch of 1.0 and 2.0 ns (asserted), and also of
0.5 ns; at 0.2 ns hvpplat flipped in 3 of 4 cases, hvseila_imp in none.

### 5.6 hvpplat static current
Command: `python3 bench/topology/misc.py static --corners tt,ss`. The value is written
(opposite value first, D changes at 0.5 ns, the latch closes at 1 ns) and I(VDD) is averaged
over 0.9-1 us and 90-100 us of hold; the same write carried on to 1 s gives I(VDD) at 10 ms
and 1 s; the power-up run holds D from the start (its operating point solved with the latch
transparent) and averages I(VDD) over 0.8-1 us. Beside it, a bench copy with one node-3 NMOS
per half instead of the stack of two.

| corner, D = 0 stored | 1 us after the write | 100 us after | 10 ms after | 1 s after | 1 us after a power-up | one node-3 NMOS (1 us / 100 us / power-up) |
|---|---|---|---|---|---|---|
| tt | 16.9 uA (node 3 at 1.07 V) | 9.85 uA (0.95 V) | 4.17 uA | 1.04 uA (0.70 V) | 5.70 uA (0.87 V) | 35.9 / 21.7 / 21.9 uA |
| ss | 5.56 uA (0.94 V) | 3.05 uA (0.85 V) | 3.04 uA | 3.04 uA (0.85 V) | 5.70 uA (0.94 V) | 12.0 / 7.4 / 12.3 uA |

An earlier version of this section called the power-up column "the long-hold limit" (node 3
at its DC equilibrium). It is not: after a write the current at tt keeps falling past it
(1.0 uA after 1 s, node 3 at 0.70 V and still going down), and at ss it settles at 3.0 uA,
below it, from 100 us on. The operating point with the latch transparent is not the state the
held latch relaxes to.

With D = 1: 63 pA / 2.6 pA / 72 pA (tt), 275 / 201 / 289 pA (ss). With D = 0 both halves'
node 3 sit at the pass device's weak low and half-open their NMOS stack against the PMOS
that holds S1/S4 high. The pass device pulls node 3 down only through its sub-threshold
tail, so the current depends on how long ago the 0 was written (1.27 V at tt 1 ns after
closing, 0.95 V after 100 us, 0.70 V after 1 s). The two-device stack cuts the current
2.1-3.8x. For a design with many of these flip-flops holding 0 this is 1-17 uA each at tt
(3-6 uA at ss), depending on the time since the write: the price of keeping the pplat pass
device. The Liberty's leakage of these states is that of the DC state, where the current ends
(0.56 uA at tt; bench/char/README.md). Asserted (exit 1 otherwise): the stored value holds (100 us and 1 s
after the write, and in the power-up run); with D = 1 every figure is below 1 nA; with D = 0
the stack draws less than the one-NMOS copy at 1 us, 100 us and after the power-up.

### 5.7 Function, CLK->Q, C-element hold
`python3 bench/topology/misc.py func --corners tt,ss`: every flip-flop captures D on the rising
CLK edge and only then (8 cycles, Q checked mid-high and late-low each cycle): PASS. CLK->Q
into 5 fF (fall / rise): TGFF 306 / 304 ps (tt), 458 / 442 ps (ss); rh1 401 / 436 ps (tt),
598 / 642 ps (ss); rh2 337 / 350 ps (tt), 507 / 519 ps (ss).
Settling inside the master: V (CE2, 0.3 um PMOS), then N1 and Z, follow a new D last. The
clock-test golden runs check that every node has settled 2.2 ns after D changes (tt, ss;
schematics; the extracted cells need more, see above: the test now waits 5.2 ns);
1 ns after the change at ss they had not (V at 0.76 V, Z still at the old value; scratch
probe, not kept). The improved latch tolerates a late Z (it moves only X1, the single-fault
case), but D should be stable that long before the rising edge for full hardness: a setup
figure for the characterisation.
`python3 bench/topology/misc.py cel2hold --corners tt,ss` (hvcel2_x1 floating output, 1 us):
PASS (Y within 10 % of its rail).

### 5.8 Netlist proofs
`python3 bench/topology/misc.py netlist`: PASS for each of: hvseila_ref differs from
hvseila_imp only in the gates of XMP7 and XMN7 (imp Z/Y, ref Y/Z), 32 devices each;
hvdff_rh1 and hvdff_rh2 contain hvseila_imp device for device; hvdff_rh2 (62) = hvdff_rh1
(64) - 2, differing only in TIA2 against TGA; the device rules of section 1 on all five cells.

### 5.9 Margin beyond the ceiling
Command: `make -C bench/topology margin` (= `python3 bench/seu/seu.py --plan full --source
schematic --corners tt,ss --hits sensitive --latch-states hold --cells hvseila_imp,hvpplat
--grid 2000,5000 --ceiling 5000 --out build/topology/margin`; measured only, no assertion).
Both latches hold at 2000 and 5000 fC in all 88 cases (every storage node, holding states,
both pulses, tt and ss): margin at least 5x beyond the ceiling. (The first version's bench,
judging once 2.0 ns after the strike, saw hvseila_imp and hvpplat still wrong at 5000 fC with
the double exponential at ss; on the engine every node is right and settled 2.5 and 3.0 ns
after the strike in every case, none needed the late looks; re-made with the criterion of
section 4, the same.)

## 6. Storage nodes and node pairs (`cells/<cell>/nodes`, `cells/<cell>/pairs`)

`nodes`: the storage nodes with the device types whose drains sit on them. `pairs`: nodes
that must never be upset together; the generator puts the two nodes of a pair in opposite
halves of the cell, at least the given distance apart. The pairs are not guessed: `python3
bench/topology/misc.py pairs --corners tt,ss` forces every pair of storage nodes to the wrong
rails for 1 ns (1 ohm switches; only the directions a strike can produce: S3/S6 only upwards)
and records which pairs flip the latch. It asserts that the listed pairs split the nodes into
two halves, that every flipping pair across those halves is listed, and that no other split
leaves fewer flipping pairs inside one half.

| cell | halves | pairs (all 2.0 um) | flipping pairs left inside one half |
|---|---|---|---|
| hvseila_imp, hvseila_ref | A: X1 Y V N1 ; B: X2 Z | X1-X2, Y-Z, X1-Z, X2-N1, CKA-CKB, CKAN-CKBN | X2-Z (D = 0) |
| hvpplat | A: S1 S2 S3 ; B: S4 S5 S6 | S1-S4, S1-S5, S1-S6, S2-S4, S2-S5, S2-S6, S3-S4, S3-S5, CKA-CKB, CKAN-CKBN | S1-S2, S4-S5 (D = 1) |
| hvdff_rh1, hvdff_rh2 | A: X1 Y V N1 S1 S2 S3 ; B: X2 Z S4 S5 S6 | the latch pairs and the hvpplat pairs, CKA-CKB, CKAN-CKBN | as the two latches |

The pass device between the latches (`cross` lines). Every pair has one node in each half,
and that stays true for each node's storage diffusion. In hvdff_rh1 and hvdff_rh2 the
transmission gate TGB (XMN28/XMP28) passes master node N1 (half A) to slave node S4 (half B):
it is the link between the two latches' halves, and a device's source and drain lie in one
row, so one of its terminals must lie in the other half (by construction, whatever the
layout). The pair list declares it with `cross N1 S4`, and the generator
(`src/cells/pairs.cpp`, fails the build) and `checks/pair_spacing.py` (measured on the GDS)
apply the same rule:

1. For judging halves only, a diffusion region of N1 (or S4) is exempt when every gate it
   borders has the partner's diffusion, and only that, on its other side: the region is
   nothing but the terminal of devices between N1 and S4. A region shared with any other
   device is not exempt.
2. Spacing is measured on all diffusion of both nodes, exempt regions included: X2 N1 keeps
   its 2.0 um to N1's TGB terminals too (3.23 um in both cells).
3. The line is verified, not trusted: it fails when no device joins the two nodes by
   source/drain, when a node has only exempt diffusion, when a node's non-exempt diffusion
   lies in both halves, or when the two nodes are homed in the same half.
4. Exempt regions are reported per pair ("N1: 2 regions exempt as terminal of cross N1-S4":
   TGB's NMOS and PMOS terminals; S4's TGB terminal is shared with SIB2's XMN33/XMP33 and is
   not exempt).

So the crossing is the one pass device per latch link, spaced as listed. rh2's second link,
TGA (X1 -> S1), joins two half-A nodes and sits in half A: it crosses nothing and has no cross
line. Damaged cases that must fail (`tests/cases/pairs/cross_*.pairs`, run by `pair_spacing.py
--self-test` and by the generator's `tests/unit/tuffgen_cli.sh`): a cross line naming two nodes
no device joins; the exempt terminal shared with another device (CE3's NMOS moved beside TGB
in a damaged copy of the rh1 recipe); X2 N1 raised to 3.5 um, above the 3.23 um to N1's TGB
terminal and below the 3.517 um to N1's half-A diffusion (the terminal must count).

Flipping pairs found (tt and ss): imp X1+X2, X1+Z, X2+N1, X2+Z; Y+Z recovers but is kept by
rule. hvpplat: 10 of the 15 pairs (all but S1+S3, S2+S3, S3+S6, S4+S6, S5+S6). X1, X2 and Z
flip the improved latch pairwise, a triangle no two halves can split: X2-Z is left inside
half B (as is S1-S2 / S4-S5 in hvpplat); keep those diffusions apart within the half where the
recipe allows. Cross pairs between master and slave nodes were not analysed (in each state
one of the two latches is transparent and only follows).
Spacing: one figure, 2.0 um, for every pair including the clock pairs: charge from one strike
spreads mostly by diffusion over about 1-2 um around the struck drain in bulk CMOS of this
generation, and the thick-oxide junctions collect from deeper; 2.0 um is a design choice, not
a measured figure. `cells/hvdcb_x2/pairs` now asks the same 2.0 um of the dual clock
buffer's chains (its 13-site layout keeps every shape of chain A 2.02 um or more from every
shape of chain B), and the slice keeps its routed clock nets as far apart
(`slices/hvslice_cfg2/pairs`, `reports/slice.md`).

## 7. Open or doubtful
* Schematic level only; no recipe exists for these cells in this work. The sizing leans on
  time constants (the reference's Z failure on CE4's weak pull-down, the improved latch's Y
  recovery on CE1's NMOS); extracted wiring capacitance will move both, so the upset tables
  must be rerun on the extracted netlists.
* The reference's Y flaw does not show at ss with eq. (1) up to 1000 fC (it recovers within
  2.5 ns, 5.2); the `ref` assertion therefore asks for each flaw at every corner with at
  least one pulse shape, not with every shape.
* hvpplat's node 3 takes long after a write to reach its weak low (1.27 V 1 ns after the latch
  closes at tt, 0.95 V after 100 us, 0.70 V after 1 s; 5.6); the flip-flop bench strikes
  1.5 ns after the falling clock edge (4.5 ns after the rising one), i.e. with node 3 still
  high (the harder case for the leak described in 2.4). Strikes closer to the edge were not
  simulated.
* Only one strike time per state and single-node strikes; double-node strikes only as the 1 ns
  forcing of section 6.
* The master's V/N1/Z settle about 1.4 ns after X1/X2 at ss (5.7); setup and hold times are for
  the characterisation bench (not mine).
* Area: 64/62 devices against the paper's 2.0x; the slave costs 16 devices where the paper's
  pplat had 8, because the paper's slave did not hold in the CLK = 0 states and ours must.
* CI: the matrix needs about 68 min of an idle 2-core machine (section top), too much for
  `make check`, which runs the check plan of the same engine and assertions instead.

## 8. Reproduce
```
make -C bench/topology matrix      # netlist proofs + every upset table above (asserts)
make -C bench/topology misc        # junction, func, static, cel2hold, force, glitch, pairs (asserts)
make -C bench/topology margin      # 5.9 (measured only)
make -C bench/topology tables      # the markdown tables from the results
```
`make topology` runs matrix and misc with one ngspice process per core. `REUSE=--reuse`
answers runs already simulated (same deck, netlists, kit and run) from `build/seu/reuse`.
