# SEU proof of the storage cells

Written by `python3 bench/seu/report.py --results build/seu/full/results.json` from the run `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full` (plan full; `make seu` runs both). Every figure below comes from that run; do not edit by hand.

| cell | kind | netlist | file | Verilog model |
|---|---|---|---|---|
| hvdff_tg | ff | extracted | `build/pex/hvdff_tg.spice` | `cells/hvdff_tg/hvdff_tg.v` |
| hvseila_imp | latch | extracted | `build/pex/hvseila_imp.spice` | `cells/hvseila_imp/hvseila_imp.v` |
| hvseila_ref | latch | extracted | `build/pex/hvseila_ref.spice` | `cells/hvseila_ref/hvseila_ref.v` |
| hvpplat | latch | extracted | `build/pex/hvpplat.spice` | `cells/hvpplat/hvpplat.v` |
| hvdff_rh1 | ff | extracted | `build/pex/hvdff_rh1.spice` | `cells/hvdff_rh1/hvdff_rh1.v` |
| hvdff_rh2 | ff | extracted | `build/pex/hvdff_rh2.spice` | `cells/hvdff_rh2/hvdff_rh2.v` |
| hvdff_tg_clock | ff | extracted | `build/pex/hvdff_tg.spice` | `cells/hvdff_tg/hvdff_tg.v` |
| hvdff_rh1_clock | ff | extracted | `build/pex/hvdff_rh1.spice` | `cells/hvdff_rh1/hvdff_rh1.v` |
| hvdff_rh1_1chain | ff | extracted | `build/seu/full/fault3/hvdff_rh1/hvdff_rh1_1chain.spice` | `cells/hvdff_rh1/hvdff_rh1.v` |
| hvdff_rh2_clock | ff | extracted | `build/pex/hvdff_rh2.spice` | `cells/hvdff_rh2/hvdff_rh2.v` |
| hvdff_rh2_1chain | ff | extracted | `build/seu/full/fault3/hvdff_rh2/hvdff_rh2_1chain.spice` | `cells/hvdff_rh2/hvdff_rh2.v` |
| fault1_reverted | latch | extracted | `build/pex/hvseila_imp.spice` | `cells/hvseila_imp/hvseila_imp.v` |
| fault2_onechain | latch | extracted | `build/seu/full/fault2/fault2_onechain.spice` | `cells/hvseila_imp/hvseila_imp.v` |
| fault2_twochain | latch | extracted | `build/seu/full/fault2/fault2_twochain.spice` | `cells/hvseila_imp/hvseila_imp.v` |

## Method

* Engine: `bench/seu` (dut.py: netlist, states, strike sites; engine.py: ngspice sessions and the charge search; pulses.py: the sources; faults.py: the planted faults; check.py: the assertions). The golden run of each state simulates its whole timeline and takes its snapshot, every node voltage 0.1 ns before the strike onset; every strike run restarts from that snapshot (the inputs at their levels, every circuit node's voltage as its initial condition), and the restarted runs agree with runs of the whole timeline within tech/spec.tsv seu.restart_v and seu.restart_q (`python3 tests/seu/test_restart.py`, in make check). One ngspice process per chunk of cases of one cell, corner and state (pipe mode; every transient an `alter` of control sources), chunks in parallel.
* Corners tt, ss from `tech/corners.tsv` (model section, supply, temperature).
* Strike: a current source between the struck site and the rail of the struck junction: NMOS drain hit (N) = charge removed to VSS, PMOS drain hit (P) = charge added from VDD. A node holding 1 is struck by N, a node holding 0 by P; where a node carries both drain types both are injected in every state (the hit that pushes the node toward its own rail is marked `r`); a drain type the node does not carry is n/a (cells/<cell>/nodes, checked against the netlist). On an extracted netlist the site is the sub-net of the node with the largest drain area of the struck type.
* Collection cut-off (as the schematic-level work, reports/topology.md section 4): the source stops once the struck junction is forward biased by 0.6 V (smooth, 50 mV wide). The kit's drain diodes carry only 5.6 uA (1 um NMOS) at 0.6 V forward, against mA peaks of the pulses, so a pure current source would drive a struck node to -15 / +20 V; a real junction stops collecting once its field has collapsed. The charge quoted is the pulse's nominal charge; the charge really delivered is logged per run (`qdel_fC` in runs.tsv): above a few hundred fC most of it is cut off.
* Pulses: `eq1` = eq. (1), T = 50 ps; `dexp` = double exp., tr = 10 ps, tf = 200 ps. The paper uses eq. (1) with T = 20 ps for its 65 nm bulk process. Ours is 130 nm bulk with 3.3 V thick-oxide devices: deeper, lighter-doped drain junctions and wider depletion regions at 3.3 V reverse bias collect more slowly, so T = 50 ps (2.5x), the value of the schematic-level work; the double exponential (tr 10 ps drift rise, tf 200 ps diffusion tail, the range commonly used for 130 nm bulk) adds the slow tail that holds a struck node wrong longer, the harder case for a redundant cell. No measured SG13G2 collection time was available to us, so these are assumptions, and the figures depend on them: a cross-coupled hv inverter pair upsets at 56-60 fC with T = 20 ps and 110-130 fC with T = 100 ps (shared/design/kit-notes.md). Each source integrates to Q: `python3 tests/seu/test_pulses.py` (in make check; it also plants a mis-normalised source and must catch it).
* States (bench/seu/dut.py): (DATA, CLK); the clock drives CLK (flip-flops) or CKA = CKB with CKAN = CKBN = !clk (latches). Each state first writes !DATA, then DATA (phases of ~3 ns). Flip-flops: D = DATA throughout. Latches: the Verilog model says whether the clock level holds or is transparent; in a holding state D switches to !DATA after the latch closes (it must be ignored). The golden run (no strike) must give the model's output and every storage node the value of the schematic's `Polarity` header, with every node within 10 % VDD of its rail (a node without the drain type that pulls it to its value, hvpplat's S3/S6 holding 0, only on its side of VDD/2), else the case is a bench error. Output load 2 fF (engine.CLOAD): the lightest a user can connect (the smallest input pin of the library is 1.45 fF), the harder case for a latch whose output is a storage node.
* Clock-net test (`<cell>_clock`): every flip-flop struck on its internal clock nets (the inverter chains from CLK, found in the netlist), with D switched to !DATA 5.2 ns before the strike (0.3 ns after the falling edge of a CLK = 0 state; every node settled by the strike), so a glitch that opens a holding latch shows. Planted fault 3 (`<cell>_1chain`, bench/seu/faults.py): the flip-flop with every chain-B clock input moved to chain A, struck on its chain-A clock nets; such a strike must flip it.
* Figures per case: grid 5, 10, 20, 50, 100, 200, 500, 1000 fC, then bisection to 1 fC or 2 % of the upset charge, of the 3.0 ns figure and (where bisected) of Qcrit. **Qcrit** = the smallest charge at which the struck site crosses VDD/2 (the paper's definition); the **upset charge** = the smallest charge whose run is an upset. **upset** (the verdict of a run): 2.5 ns and 3.0 ns after the strike onset every storage node and the output are compared with the golden run. The output on the wrong side of VDD/2 at 3.0 ns is an upset at once. Every node and the output on the right side at 3.0 ns, the same side at both looks and farther than 15 % VDD from VDD/2 at 3.0 ns (a weak storage node, one that rests nearer than that in the golden run, by its side only): the run holds. Otherwise (a storage node on the wrong side at 3.0 ns, or a node or the output differing between the two looks or within 15 % VDD of VDD/2, the output right at 3.0 ns) the run is continued and judged again 8.0 ns and 8.5 ns after the onset by the same three tests, output included: it holds if every node and the output pass them there (a **late recovery**: such a run counts as held, and every one is counted and listed per cell with its charges and nodes, section Late recoveries), else it is an upset. The **3.0 ns figure** beside it is the stricter reading without the late looks: the smallest charge whose run is not clean at 2.5 ns and 3.0 ns (some storage node or the output wrong at 3.0 ns, differing between the two looks or within 15 % VDD of VDD/2 at 3.0 ns). The limits (the looks, 15 % VDD, the ceiling) are read from `tech/spec.tsv`, with their reasons. In the tables an entry shows the 3.0 ns figure in brackets where it lies below the upset charge. **Ceiling 1000 fC** (>= 10x the lowest upset charge of hvdff_tg, section Ceiling); a case holds when no grid charge up to it upsets it (charges between grid points are not tried once a case holds at every grid point).
* Step control: 52 breakpoints over the first 1 ns after the onset (geometric from 1 ps, ratio 1.15: dense where eq. (1) rises as sqrt(t)), 100 ps step cap elsewhere. Measured on the extracted hvdff_tg at tt, both pulses, the 48 sensitive cases of the check plan bisected to 2 % (27 upset figures), against uniform 2 ps breakpoints: ratio 1.15 (the full plan) gives the same upset figure in every case and the same struck-site extremes (-0.761 .. 4.067 V); ratio 1.4 (make check) moves 2 of 27 by one bisection step (-1 %), extremes the same; uniform 20 ps moved 5 and overshot the struck site to -1.54 V (the cut-off acts within a few ps).

## Summary per cell

Over every case of the run (all struck nodes, hits, states, pulses, corners). `holds` = cases without upset up to 1000 fC.

| cell | netlist | cases | holds | lowest upset charge (fC) and its case | lowest 3.0 ns figure (fC) and its case | late recoveries (runs held by them) | lowest Qcrit (fC) |
|---|---|---|---|---|---|---|---|
| hvdff_tg | extracted | 192 | 138 | **61.7** (ss eq1 d1c1 M1 N; M1+M2+M3+S1+S2+S3+Q) | 61.7 (ss eq1 d1c1 M1 N; M1+M2+M3+S1+S2+S3+Q) | 0 | 21.9 (ss eq1 d1c1 S3 P) |
| hvseila_imp | extracted | 192 | 192 | none | none | 0 | 21.9 (ss eq1 d1c0 V N) |
| hvseila_ref | extracted | 192 | 188 | **109** (ss dexp d0c1 Z P; X1+X2+Y+Z) | 98.4 (ss dexp d0c1 Z P; unsettled:X1+unsettled:Z) | 14 | 21.9 (ss eq1 d1c0 V N) |
| hvpplat | extracted | 160 | 160 | none | none | 0 | 2.5 (ss eq1 d0c0 S3 P) |
| hvdff_rh1 | extracted | 352 | 352 | none | 79.7 (ss dexp d1c0 V N; unsettled:V) | 26 | 2.5 (ss eq1 d0c0 S6 P) |
| hvdff_rh2 | extracted | 352 | 352 | none | none | 0 | 3.12 (ss eq1 d0c0 S6 P) |
| hvdff_tg_clock | extracted | 0 | - | - | - | - | - |
| hvdff_rh1_clock | extracted | 128 | 128 | none | none | 0 | 84.4 (ss eq1 d0c0 CKB P) |
| hvdff_rh1_1chain | extracted | 64 | 43 | **294** (ss dexp d0c0 CKA P; S1+S2+S3+S4+S5+S6+Q) | 294 (ss dexp d0c0 CKA P; S1+S2+S3+S4+S5+S6+Q) | 32 | 111 (ss eq1 d0c0 CKA P) |
| hvdff_rh2_clock | extracted | 128 | 128 | none | none | 0 | 84.4 (ss eq1 d0c0 CKB P) |
| hvdff_rh2_1chain | extracted | 64 | 47 | **252** (tt eq1 d0c0 CKA P; S1+S2+S3+S4+S5+S6+Q) | 252 (tt eq1 d0c0 CKA P; S1+S2+S3+S4+S5+S6+Q) | 14 | 111 (ss eq1 d0c0 CKA P) |
| fault1_reverted | extracted | 48 | 44 | **109** (ss dexp d0c1 Z P; X1+X2+Y+Z) | 96.9 (ss dexp d0c1 Z P; unsettled:Z) | 11 | 21.9 (ss eq1 d1c1 V N) |
| fault2_onechain | extracted | 16 | 10 | **308** (ss dexp d1c1 CKAN P; X1+X2+Y+V+N1+Z) | 266 (ss dexp d1c1 CKAN P; unsettled:V) | 12 | 85.9 (ss eq1 d0c1 CKA N) |
| fault2_twochain | extracted | 16 | 16 | none | none | 0 | 66.4 (ss eq1 d0c1 CKA N) |

## Assertions (bench/seu/check.py on this run)

* seu baseline: PASS: lowest upset charge of hvdff_tg 61.719 fC (held at 60.938; hvdff_tg ss eq1 d1c1 M1 N), ceiling 1000 fC = 16.2x (>= 10x; extracted)
* seu ref: PASS: hvseila_ref (extracted) upsets at Y (N hit) and Z (P hit) at every corner of the run (tt, ss) (109.375..401.562 fC; held to the ceiling: Y N tt eq1, Y N ss eq1, Z P tt eq1, Z P ss eq1)
* seu hold: PASS: hvseila_imp (extracted), hvpplat (extracted), hvdff_rh1 (extracted), hvdff_rh2 (extracted) hold in all 1056 cases up to 1000 fC (upset = output wrong 3.0 ns after the strike, or a storage node or the output not yet right, settled and decided at 2.5/3.0 ns and still not at 8.0/8.5 ns (a late recovery holds); runs held by a late recovery: hvdff_rh1 26 (V ss; 79.688..1000 fC))
* seu fault1: PASS: the reverted copy of hvseila_imp (pex) upsets: lowest 109.375 fC (fault1_reverted ss dexp d0c1 Z P), upsets at Y, Z in 4 case(s); structure: schematic revert of hvseila_imp (XMN7 gate -> Z, XMP7 gate -> Y) vs hvseila_ref schematic: unique match, no property errors; vs hvseila_imp schematic: differs
* seu fault2: PASS: the one-chain copy (extracted) flips at every corner of the run (tt, ss) (4 of 8 holding state/corner/pulse combinations, 307.812..406.25 fC on CKA/CKAN; held with every state at: tt eq1, ss eq1); the two-chain latch holds under the same pulses up to 1000 fC and at those charges
* seu clock: PASS: hvdff_rh1 (extracted), hvdff_rh2 (extracted) hold under strikes on their clock nets up to 1000 fC; the one-chain copies flip at every corner of the run (tt, ss) with every pulse (251.562..609.375 fC)

## Late recoveries

Runs that the criterion (Method) holds only by its late looks: not clean 2.5/3.0 ns after the strike, the output right at 3.0 ns, and every node and the output right, settled and decided 8.0/8.5 ns after it. A cell that holds by such runs has a storage node (listed) wrong or undecided for several ns after the strike; no clock edge is simulated inside that window. Counts per cell over every run of the run record, then every case with a late recovery: its charges (fC) and what was not clean at 3.0 ns (`unsettled:`/`undecided:` as in the case tables).

| cell | runs judged late | late recoveries (held) | upset at the late looks | cases with a late recovery |
|---|---|---|---|---|
| hvdff_tg | 0 | 0 | 0 | 0 |
| hvseila_imp | 0 | 0 | 0 | 0 |
| hvseila_ref | 14 | 14 | 0 | 3 |
| hvpplat | 0 | 0 | 0 | 0 |
| hvdff_rh1 | 26 | 26 | 0 | 4 |
| hvdff_rh2 | 0 | 0 | 0 | 0 |
| hvdff_tg_clock | 0 | 0 | 0 | 0 |
| hvdff_rh1_clock | 0 | 0 | 0 | 0 |
| hvdff_rh1_1chain | 37 | 32 | 5 | 12 |
| hvdff_rh2_clock | 0 | 0 | 0 | 0 |
| hvdff_rh2_1chain | 19 | 14 | 5 | 5 |
| fault1_reverted | 11 | 11 | 0 | 3 |
| fault2_onechain | 12 | 12 | 0 | 5 |
| fault2_twochain | 0 | 0 | 0 | 0 |

* hvseila_ref tt dexp d1c1 Y N: 242.188, 246.875, 256.25, 275, 284.375 fC (V+N1+Z; V+N1+undecided:Z; unsettled:N1; unsettled:V+unsettled:N1)
* hvseila_ref ss dexp d0c1 Z P: 98.438, 100, 106.25, 107.812 fC (X1+unsettled:Z+undecided:X2+undecided:Y; X1+unsettled:Z+undecided:Y; unsettled:X1+unsettled:Z)
* hvseila_ref ss dexp d1c1 Y N: 193.75, 200, 350, 387.5, 396.875 fC (N1+unsettled:Y+unsettled:V; unsettled:Y)
* hvdff_rh1 ss dexp d1c0 V N: 79.688, 81.25, 87.5, 100, 200, 500, 1000 fC (V; unsettled:V)
* hvdff_rh1 ss eq1 d1c0 V N: 211.719, 214.062, 218.75, 237.5, 275, 350, 500, 1000 fC (undecided:V; unsettled:V)
* hvdff_rh1 ss dexp d1c1 V N: 79.688, 81.25, 87.5, 100, 200, 500, 1000 fC (V; unsettled:V)
* hvdff_rh1 ss eq1 d1c1 V N: 187.5, 200, 500, 1000 fC (undecided:V; unsettled:V)
* hvdff_rh1_1chain tt dexp d0c1 CKAN P: 471.875 fC (X1+Y+undecided:X2)
* hvdff_rh1_1chain tt dexp d1c1 CKA N: 443.75 fC (unsettled:S1+unsettled:S2+unsettled:S3+unsettled:S5+unsettled:S6+unsettled:Q)
* hvdff_rh1_1chain tt eq1 d1c1 CKA N: 695.312, 703.125, 718.75, 750, 812.5, 828.125 fC (N1+S2+S3+S4+S5+S6+unsettled:V+unsettled:S1+unsettled:Q; S2+S3+S5+S6+unsettled:V+unsettled:N1+unsettled:S1+unsettled:S4+unsettled:Q; unsettled:S1+unsettled:S2+unsettled:S3+unsettled:S5+unsettled:S6+unsettled:Q; unsettled:S2+unsettled:S3+unsettled:S5+unsettled:S6; unsettled:S3; unsettled:S3+unsettled:S6)
* hvdff_rh1_1chain tt dexp d1c1 CKAN P: 392.188 fC (S2+S3+S5+S6+unsettled:V+unsettled:N1+unsettled:S1+unsettled:S4+unsettled:Q)
* hvdff_rh1_1chain tt eq1 d1c1 CKAN P: 429.688, 434.375, 443.75, 462.5, 471.875 fC (S2+S3+S5+S6+unsettled:V+unsettled:N1+unsettled:S1+unsettled:S4+unsettled:Q; S2+S3+S6+unsettled:V+unsettled:S1+unsettled:S5+unsettled:Q; unsettled:S1+unsettled:S2+unsettled:S3+unsettled:S5+unsettled:S6+unsettled:Q; unsettled:S3+unsettled:S5+unsettled:S6; unsettled:S6)
* hvdff_rh1_1chain ss eq1 d0c0 CKA P: 601.562 fC (unsettled:S1+unsettled:S6+unsettled:Q)
* hvdff_rh1_1chain ss eq1 d0c0 CKAN N: 726.562 fC (unsettled:S1+unsettled:S5+unsettled:S6+unsettled:Q)
* hvdff_rh1_1chain ss dexp d0c1 CKAN P: 434.375, 443.75, 462.5, 471.875 fC (X1+Y; unsettled:X1+unsettled:Y; unsettled:Y)
* hvdff_rh1_1chain ss dexp d1c1 CKA N: 335.938, 340.625, 345.312 fC (V+unsettled:S1+unsettled:Q; unsettled:V)
* hvdff_rh1_1chain ss eq1 d1c1 CKA N: 984.375, 1000 fC (undecided:V)
* hvdff_rh1_1chain ss dexp d1c1 CKAN P: 317.188, 321.875, 326.562 fC (V; V+unsettled:S1; unsettled:V)
* hvdff_rh1_1chain ss eq1 d1c1 CKAN P: 490.625, 500, 750, 812.5 fC (V+undecided:S1; V+unsettled:S1+undecided:Q; undecided:V; unsettled:V)
* hvdff_rh2_1chain tt dexp d1c1 CKA N: 457.812 fC (unsettled:N1+unsettled:S2+unsettled:S3+unsettled:S4)
* hvdff_rh2_1chain tt eq1 d1c1 CKAN P: 625, 656.25, 671.875, 679.688 fC (N1+S2+S3+S4+unsettled:V+undecided:Z; V+N1+Z+S2+S3+S4+undecided:X2; unsettled:N1+unsettled:S2+unsettled:S3+unsettled:S4; unsettled:S4)
* hvdff_rh2_1chain ss dexp d0c1 CKAN P: 921.875, 937.5, 1000 fC (unsettled:Y)
* hvdff_rh2_1chain ss dexp d1c1 CKA N: 382.812, 387.5, 406.25, 410.938 fC (V+N1+S2+S4+unsettled:Y+undecided:S3; Y+V+N1+S2+S4+unsettled:X2+undecided:S3; unsettled:V; unsettled:V+undecided:S4)
* hvdff_rh2_1chain ss dexp d1c1 CKAN P: 331.25, 340.625 fC (V+N1+S4+unsettled:X2+unsettled:Y; unsettled:V)
* fault1_reverted tt dexp d1c1 Y N: 237.5, 275, 284.375 fC (V+N1+Z; V+N1+undecided:Z; unsettled:N1)
* fault1_reverted ss dexp d0c1 Z P: 96.875, 100, 106.25, 107.812 fC (X1+unsettled:Z+undecided:X2+undecided:Y; X1+unsettled:Z+undecided:Y; unsettled:X1+unsettled:Z; unsettled:Z)
* fault1_reverted ss dexp d1c1 Y N: 193.75, 200, 350, 425 fC (N1+unsettled:Y+unsettled:V; unsettled:Y)
* fault2_onechain tt dexp d0c1 CKAN P: 373.438 fC (unsettled:X1+unsettled:Y)
* fault2_onechain tt eq1 d1c1 CKAN P: 1000 fC (unsettled:N1)
* fault2_onechain ss dexp d0c1 CKAN P: 396.875, 401.562 fC (unsettled:X1+unsettled:Y)
* fault2_onechain ss dexp d1c1 CKA N: 326.562, 331.25, 350, 359.375 fC (V+N1; V+N1+Z+unsettled:X2+unsettled:Y; unsettled:N1; unsettled:V+unsettled:N1)
* fault2_onechain ss dexp d1c1 CKAN P: 265.625, 275, 293.75, 303.125 fC (V+N1; V+N1+unsettled:Y+undecided:Z; unsettled:V; unsettled:V+unsettled:N1)

## Bench errors

* hvdff_tg_clock tt d0c1: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/tt/golden/deck.log)
* hvdff_tg_clock tt d1c1: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/tt/golden/deck.log)
* hvdff_tg_clock tt d1c0: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/tt/golden/deck.log)
* hvdff_tg_clock tt d0c0: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/tt/golden/deck.log)
* hvdff_tg_clock ss d0c1: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/ss/golden/deck.log)
* hvdff_tg_clock ss d1c1: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/ss/golden/deck.log)
* hvdff_tg_clock ss d1c0: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/ss/golden/deck.log)
* hvdff_tg_clock ss d0c0: golden run failed (no value of M1; see build/seu/full/runs/hvdff_tg_clock/ss/golden/deck.log)

## Ceiling

Lowest upset charge of the extracted hvdff_tg: **61.719 fC** (held at 60.938 fC; hvdff_tg ss eq1 d1c1 M1 N, nodes M1+M2+M3+S1+S2+S3+Q). Ceiling 1000 fC = 16.2x (required >= 10x).

## Tables in the paper's layout

Ours: 130 nm bulk, 3.3 V thick-oxide devices, the netlists listed at the top, pulses and corners as in Method; the paper: 65 nm bulk, 1.2 V, eq. (1) with T = 20 ps, sweep ceiling 40 fC (`40↑`). The paper's Qcrit is defined as ours (the injected charge at which the struck output crosses mid-supply); it reports no separate upset charge. Its figures are there for comparison only (different process, supply, pulse and ceiling). The paper names states by DATA; which nodes hold 1 in a state depends on the schematic's polarity, so an NMOS figure of the paper's DATA = 0 column need not sit in the same column here.

### Latches, NMOS drain hits (as the paper's Table 1)

Holding state, stored DATA (D driven to !DATA). Entry: Qcrit / **upset charge** in fC, each the lowest over the cell's storage nodes (`>1000` = none up to the ceiling).

| cell | corner | pulse | DATA = 0 | DATA = 1 |
|---|---|---|---|---|
| hvseila_imp (improved latch) | tt | eq1 | 46.2 / >1000 | 26.6 / >1000 |
| hvseila_imp (improved latch) | tt | dexp | 77.3 / >1000 | 36.9 / >1000 |
| hvseila_imp (improved latch) | ss | eq1 | 35 / >1000 | 21.9 / >1000 |
| hvseila_imp (improved latch) | ss | dexp | 55.5 / >1000 | 28.4 / >1000 |
| hvseila_ref (SEILA) | tt | eq1 | 46.2 / >1000 | 26.6 / >1000 |
| hvseila_ref (SEILA) | tt | dexp | 77.3 / >1000 | 36.9 / **289** (3.0 ns: 242) |
| hvseila_ref (SEILA) | ss | eq1 | 35 / >1000 | 21.9 / >1000 |
| hvseila_ref (SEILA) | ss | dexp | 55.5 / >1000 | 28.4 / **402** (3.0 ns: 194) |
| hvpplat | tt | eq1 | 58.6 / >1000 | 78.1 / >1000 |
| hvpplat | tt | dexp | 96.9 / >1000 | 150 / >1000 |
| hvpplat | ss | eq1 | 45.3 / >1000 | 54.7 / >1000 |
| hvpplat | ss | dexp | 69.5 / >1000 | 102 / >1000 |
| SEILA (paper, 65 nm, 1.2 V) | - | eq. (1), T = 20 ps | 6.5 | 40↑ |
| improved (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ |

### Latches, PMOS drain hits (as the paper's Table 2)

Holding state, stored DATA (D driven to !DATA). Entry: Qcrit / **upset charge** in fC, each the lowest over the cell's storage nodes (`>1000` = none up to the ceiling).

| cell | corner | pulse | DATA = 0 | DATA = 1 |
|---|---|---|---|---|
| hvseila_imp (improved latch) | tt | eq1 | 52.3 / >1000 | 47.2 / >1000 |
| hvseila_imp (improved latch) | tt | dexp | 77.3 / >1000 | 81.2 / >1000 |
| hvseila_imp (improved latch) | ss | eq1 | 41.6 / >1000 | 35.9 / >1000 |
| hvseila_imp (improved latch) | ss | dexp | 58.6 / >1000 | 57 / >1000 |
| hvseila_ref (SEILA) | tt | eq1 | 42.5 / >1000 | 47.2 / >1000 |
| hvseila_ref (SEILA) | tt | dexp | 65.6 / **134** | 81.2 / >1000 |
| hvseila_ref (SEILA) | ss | eq1 | 34.1 / >1000 | 35.9 / >1000 |
| hvseila_ref (SEILA) | ss | dexp | 49.1 / **109** (3.0 ns: 98.4) | 57 / >1000 |
| hvpplat | tt | eq1 | 3.75 / >1000 | 56.2 / >1000 |
| hvpplat | tt | dexp | 5.62 / >1000 | 89.1 / >1000 |
| hvpplat | ss | eq1 | 2.5 / >1000 | 43.4 / >1000 |
| hvpplat | ss | dexp | 3.75 / >1000 | 64.8 / >1000 |
| SEILA (paper, 65 nm, 1.2 V) | - | eq. (1), T = 20 ps | 40↑ | 6.4 |
| improved (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ |

### Flip-flops, NMOS drain hits (as the paper's Table 4)

(DATA, CLK) states. Entry: Qcrit / **upset charge** in fC, each the lowest over the cell's storage nodes (`>1000` = none up to the ceiling).

| cell | corner | pulse | (0, 1) | (1, 1) | (1, 0) | (0, 0) |
|---|---|---|---|---|---|---|
| hvdff_tg (TGFF) | tt | eq1 | 36.9 / **230** | 53.1 / **76.6** | 36.9 / **175** | 64.8 / **84.4** |
| hvdff_tg (TGFF) | tt | dexp | 77.3 / **350** | 87.5 / **108** | 78.1 / **247** | 111 / **117** |
| hvdff_tg (TGFF) | ss | eq1 | 23.8 / **188** | 40.6 / **61.7** | 24.7 / **270** | 41.6 / **67.2** |
| hvdff_tg (TGFF) | ss | dexp | 49.1 / **252** | 61.7 / **79.7** | 50 / **175** | 82.8 / **87.5** |
| hvdff_rh1 (proposed 1) | tt | eq1 | 75 / >1000 | 42.5 / >1000 | 42.5 / >1000 | 57.8 / >1000 |
| hvdff_rh1 (proposed 1) | tt | dexp | 114 / >1000 | 53.1 / >1000 | 53.1 / >1000 | 92.2 / >1000 |
| hvdff_rh1 (proposed 1) | ss | eq1 | 58.6 / >1000 | 35 / >1000 (3.0 ns: 188) | 35 / >1000 (3.0 ns: 212) | 45.3 / >1000 |
| hvdff_rh1 (proposed 1) | ss | dexp | 84.4 / >1000 | 42.5 / >1000 (3.0 ns: 79.7) | 42.5 / >1000 (3.0 ns: 79.7) | 67.2 / >1000 |
| hvdff_rh2 (proposed 2) | tt | eq1 | 77.3 / >1000 | 18.8 / >1000 | 18.8 / >1000 | 59.4 / >1000 |
| hvdff_rh2 (proposed 2) | tt | dexp | 117 / >1000 | 27.5 / >1000 | 27.5 / >1000 | 93.8 / >1000 |
| hvdff_rh2 (proposed 2) | ss | eq1 | 60.2 / >1000 | 15.6 / >1000 | 15.6 / >1000 | 47.2 / >1000 |
| hvdff_rh2 (proposed 2) | ss | dexp | 87.5 / >1000 | 20.9 / >1000 | 20.9 / >1000 | 68.8 / >1000 |
| hvdff_tg_clock | tt | eq1 | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | tt | dexp | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | ss | eq1 | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | ss | dexp | n/a | n/a | n/a | n/a |
| hvdff_rh1_clock | tt | eq1 | 128 / >1000 | 131 / >1000 | 142 / >1000 | 136 / >1000 |
| hvdff_rh1_clock | tt | dexp | 242 / >1000 | 247 / >1000 | 261 / >1000 | 252 / >1000 |
| hvdff_rh1_clock | ss | eq1 | 92.2 / >1000 | 95.3 / >1000 | 105 / >1000 | 100 / >1000 |
| hvdff_rh1_clock | ss | dexp | 166 / >1000 | 169 / >1000 | 181 / >1000 | 172 / >1000 |
| hvdff_rh1_1chain | tt | eq1 | 162 / >1000 | 166 / **844** (3.0 ns: 695) | 188 / **420** | 175 / **425** |
| hvdff_rh1_1chain | tt | dexp | 289 / >1000 | 289 / **448** (3.0 ns: 444) | 317 / **491** | 303 / **448** |
| hvdff_rh1_1chain | ss | eq1 | 119 / >1000 | 123 / >1000 (3.0 ns: 984) | 141 / **617** | 133 / **734** (3.0 ns: 727) |
| hvdff_rh1_1chain | ss | dexp | 200 / >1000 | 202 / **350** (3.0 ns: 336) | 226 / **383** | 214 / **355** |
| hvdff_rh2_clock | tt | eq1 | 128 / >1000 | 130 / >1000 | 139 / >1000 | 133 / >1000 |
| hvdff_rh2_clock | tt | dexp | 242 / >1000 | 242 / >1000 | 256 / >1000 | 247 / >1000 |
| hvdff_rh2_clock | ss | eq1 | 92.2 / >1000 | 93.8 / >1000 | 102 / >1000 | 96.9 / >1000 |
| hvdff_rh2_clock | ss | dexp | 166 / >1000 | 166 / >1000 | 175 / >1000 | 169 / >1000 |
| hvdff_rh2_1chain | tt | eq1 | 159 / >1000 | 166 / >1000 | 184 / **364** | 175 / **317** |
| hvdff_rh2_1chain | tt | dexp | 289 / >1000 | 289 / **462** (3.0 ns: 458) | 317 / **481** | 298 / **430** |
| hvdff_rh2_1chain | ss | eq1 | 119 / >1000 | 122 / >1000 | 139 / **439** | 133 / **308** |
| hvdff_rh2_1chain | ss | dexp | 200 / >1000 | 202 / **416** (3.0 ns: 383) | 223 / **373** | 214 / **336** |
| TGFF (paper, 65 nm, 1.2 V) | - | eq. (1), T = 20 ps | 3.7 | 11 | 3.0 | 11 |
| proposed 1 (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ | 17.2 | 17.5 |
| proposed 2 (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ | 14.8 | 23.8 |

### Flip-flops, PMOS drain hits (as the paper's Table 5)

(DATA, CLK) states. Entry: Qcrit / **upset charge** in fC, each the lowest over the cell's storage nodes (`>1000` = none up to the ceiling).

| cell | corner | pulse | (0, 1) | (1, 1) | (1, 0) | (0, 0) |
|---|---|---|---|---|---|---|
| hvdff_tg (TGFF) | tt | eq1 | 53.9 / **79.7** | 32.2 / **202** | 56.2 / **89.1** | 32.2 / **139** |
| hvdff_tg (TGFF) | tt | dexp | 89.1 / **109** | 68.8 / **294** | 119 / **123** | 68.8 / **194** |
| hvdff_tg (TGFF) | ss | eq1 | 36.9 / **65.6** | 21.9 / **169** | 37.8 / **74.2** | 22.8 / **156** |
| hvdff_tg (TGFF) | ss | dexp | 64.1 / **84.4** | 46.2 / **226** | 79.7 / **95.3** | 46.2 / **145** |
| hvdff_rh1 (proposed 1) | tt | eq1 | 3.75 / >1000 | 77.3 / >1000 | 58.6 / >1000 | 3.75 / >1000 |
| hvdff_rh1 (proposed 1) | tt | dexp | 5.62 / >1000 | 117 / >1000 | 95.3 / >1000 | 5 / >1000 |
| hvdff_rh1 (proposed 1) | ss | eq1 | 2.5 / >1000 | 59.4 / >1000 | 46.2 / >1000 | 2.5 / >1000 |
| hvdff_rh1 (proposed 1) | ss | dexp | 3.75 / >1000 | 87.5 / >1000 | 68.8 / >1000 | 3.12 / >1000 |
| hvdff_rh2 (proposed 2) | tt | eq1 | 4.38 / >1000 | 79.7 / >1000 | 60.9 / >1000 | 4.38 / >1000 |
| hvdff_rh2 (proposed 2) | tt | dexp | 6.25 / >1000 | 120 / >1000 | 96.9 / >1000 | 6.25 / >1000 |
| hvdff_rh2 (proposed 2) | ss | eq1 | 3.12 / >1000 | 60.9 / >1000 | 48.1 / >1000 | 3.12 / >1000 |
| hvdff_rh2 (proposed 2) | ss | dexp | 4.38 / >1000 | 89.1 / >1000 | 70.3 / >1000 | 3.75 / >1000 |
| hvdff_tg_clock | tt | eq1 | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | tt | dexp | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | ss | eq1 | n/a | n/a | n/a | n/a |
| hvdff_tg_clock | ss | dexp | n/a | n/a | n/a | n/a |
| hvdff_rh1_clock | tt | eq1 | 138 / >1000 | 122 / >1000 | 114 / >1000 | 112 / >1000 |
| hvdff_rh1_clock | tt | dexp | 242 / >1000 | 221 / >1000 | 207 / >1000 | 207 / >1000 |
| hvdff_rh1_clock | ss | eq1 | 103 / >1000 | 92.2 / >1000 | 85.9 / >1000 | 84.4 / >1000 |
| hvdff_rh1_clock | ss | dexp | 175 / >1000 | 159 / >1000 | 148 / >1000 | 148 / >1000 |
| hvdff_rh1_1chain | tt | eq1 | 184 / >1000 | 159 / **481** (3.0 ns: 430) | 145 / >1000 | 144 / **308** |
| hvdff_rh1_1chain | tt | dexp | 303 / **481** (3.0 ns: 472) | 266 / **397** (3.0 ns: 392) | 252 / >1000 | 247 / **350** |
| hvdff_rh1_1chain | ss | eq1 | 142 / >1000 | 123 / **828** (3.0 ns: 491) | 114 / >1000 | 111 / **609** (3.0 ns: 602) |
| hvdff_rh1_1chain | ss | dexp | 221 / **481** (3.0 ns: 434) | 197 / **331** (3.0 ns: 317) | 184 / >1000 | 181 / **294** |
| hvdff_rh2_clock | tt | eq1 | 133 / >1000 | 119 / >1000 | 112 / >1000 | 111 / >1000 |
| hvdff_rh2_clock | tt | dexp | 238 / >1000 | 214 / >1000 | 207 / >1000 | 205 / >1000 |
| hvdff_rh2_clock | ss | eq1 | 100 / >1000 | 89.1 / >1000 | 84.4 / >1000 | 84.4 / >1000 |
| hvdff_rh2_clock | ss | dexp | 169 / >1000 | 153 / >1000 | 148 / >1000 | 147 / >1000 |
| hvdff_rh2_1chain | tt | eq1 | 184 / >1000 | 156 / **688** (3.0 ns: 625) | 145 / >1000 | 142 / **252** |
| hvdff_rh2_1chain | tt | dexp | 298 / >1000 | 266 / **402** | 252 / >1000 | 247 / **336** |
| hvdff_rh2_1chain | ss | eq1 | 142 / >1000 | 122 / >1000 | 112 / >1000 | 111 / **261** |
| hvdff_rh2_1chain | ss | dexp | 221 / >1000 (3.0 ns: 922) | 197 / **345** (3.0 ns: 331) | 184 / >1000 | 181 / **275** |
| TGFF (paper, 65 nm, 1.2 V) | - | eq. (1), T = 20 ps | 13 | 4.5 | 12 | 3.9 |
| proposed 1 (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ | 7.4 | 7.5 |
| proposed 2 (paper) | - | eq. (1), T = 20 ps | 40↑ | 40↑ | 8 | 7.7 |

## Every case

### hvdff_tg (TGFF)

Kind ff (from cells/hvdff_tg/hvdff_tg.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding), d1c1 = (DATA 1, CLK 1: holding), d1c0 = (DATA 1, CLK 0: holding), d0c0 = (DATA 0, CLK 0: holding).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**hvdff_tg, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| M1 | N | M1.t2 | >1000 / >1000 r | >1000 / >1000 r | 53.1 / **76.6** | 87.5 / **108** | 90.6 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M1 | P | M1.t0 | 53.9 / **79.7** | 89.1 / **109** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 93.8 / >1000 | 184 / >1000 |
| M2 | N | M2.t0 | 148 / **230** | 294 / **350** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 103 / >1000 | 207 / >1000 |
| M2 | P | M2.t4 | >1000 / >1000 r | >1000 / >1000 r | 131 / **202** | 256 / **294** | 89.1 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M3 | N | M3.t1 | >1000 / >1000 r | >1000 / >1000 r | 61.7 / **111** | 127 / **162** | 36.9 / >1000 | 78.1 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M3 | P | M3.t0 | 54.7 / **102** | 114 / **148** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 32.2 / >1000 | 68.8 / >1000 |
| S1 | N | S1.t2 | 95.3 / >1000 | 162 / **555** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 72.7 / **84.4** | 111 / **117** |
| S1 | P | S1.t3 | >1000 / >1000 r | >1000 / >1000 r | 105 / **322** | 175 / **341** | 78.1 / **89.1** | 119 / **123** | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 191 / >1000 | 92.2 / **175** | 194 / **247** | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t1 | 76.6 / >1000 | 159 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 76.6 / **139** | 159 / **194** |
| S3 | N | S3.t0 | 36.9 / >1000 | 77.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 64.8 / **130** | 134 / **178** |
| S3 | P | S3.t1 | >1000 / >1000 r | >1000 / >1000 r | 32.2 / >1000 | 68.8 / >1000 | 56.2 / **119** | 120 / **169** | >1000 / >1000 r | >1000 / >1000 r |

**hvdff_tg, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| M1 | N | M1.t2 | >1000 / >1000 r | >1000 / >1000 r | 40.6 / **61.7** | 61.7 / **79.7** | 61.7 / >1000 | 116 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M1 | P | M1.t0 | 41.6 / **65.6** | 64.1 / **84.4** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 67.2 / >1000 | 127 / >1000 |
| M2 | N | M2.t0 | 100 / **188** | 194 / **252** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 71.9 / >1000 | 138 / >1000 |
| M2 | P | M2.t4 | >1000 / >1000 r | >1000 / >1000 r | 93.8 / **169** | 178 / **226** | 65.6 / >1000 | 123 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M3 | N | M3.t1 | >1000 / >1000 r | >1000 / >1000 r | 40.6 / **109** | 82.8 / **119** | 24.7 / >1000 | 50 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| M3 | P | M3.t0 | 36.9 / **103** | 75.8 / **116** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 22.8 / >1000 | 46.2 / >1000 |
| S1 | N | S1.t2 | 71.9 / >1000 | 114 / **373** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 56.2 / **67.2** | 82.8 / **87.5** |
| S1 | P | S1.t3 | >1000 / >1000 r | >1000 / >1000 r | 78.1 / **859** | 123 / **284** | 60.9 / **74.2** | 87.5 / **95.3** | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 60.9 / >1000 | 122 / >1000 | 60.9 / **270** | 123 / **175** | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t1 | 53.9 / >1000 | 108 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 53.9 / **156** | 108 / **145** |
| S3 | N | S3.t0 | 23.8 / >1000 | 49.1 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 41.6 / **134** | 85.9 / **130** |
| S3 | P | S3.t1 | >1000 / >1000 r | >1000 / >1000 r | 21.9 / >1000 | 46.2 / >1000 | 37.8 / **138** | 79.7 / **133** | >1000 / >1000 r | >1000 / >1000 r |

Struck-site voltage over all runs of hvdff_tg: -0.81 .. 4.09 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvseila_imp (improved latch)

Kind latch (from cells/hvseila_imp/hvseila_imp.v), output Y; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: transparent), d0c0 = (DATA 0, CLK 0: transparent).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**hvseila_imp, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 85.9 / >1000 | 141 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 96.9 / >1000 | 166 / >1000 |
| X1 | P | X1.t1 | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 152 / >1000 | 87.5 / >1000 | 153 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t1 | 106 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 175 / >1000 |
| X2 | P | X2.t3 | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 178 / >1000 | 106 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t3 | >1000 / >1000 r | >1000 / >1000 r | 89.1 / >1000 | 144 / >1000 | 90.6 / >1000 | 145 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t2 | 96.9 / >1000 | 162 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 98.4 / >1000 | 166 / >1000 |
| V | N | V.t2 | >1000 / >1000 r | >1000 / >1000 r | 26.6 / >1000 | 36.9 / >1000 | 26.6 / >1000 | 36.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t1 | 64.8 / >1000 | 122 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 122 / >1000 |
| N1 | N | N1.t1 | 46.2 / >1000 | 77.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 46.2 / >1000 | 77.3 / >1000 |
| N1 | P | N1.t2 | >1000 / >1000 r | >1000 / >1000 r | 47.2 / >1000 | 81.2 / >1000 | 47.2 / >1000 | 81.2 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t0 | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 156 / >1000 | 89.1 / >1000 | 159 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t2 | 52.3 / >1000 | 77.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 52.3 / >1000 | 77.3 / >1000 |

**hvseila_imp, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 64.8 / >1000 | 102 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 72.7 / >1000 | 116 / >1000 |
| X1 | P | X1.t1 | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 106 / >1000 | 65.6 / >1000 | 108 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t1 | 82.8 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 82.8 / >1000 | 127 / >1000 |
| X2 | P | X2.t3 | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 127 / >1000 | 81.2 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t3 | >1000 / >1000 r | >1000 / >1000 r | 68.8 / >1000 | 105 / >1000 | 69.5 / >1000 | 106 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t2 | 74.2 / >1000 | 117 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 75 / >1000 | 119 / >1000 |
| V | N | V.t2 | >1000 / >1000 r | >1000 / >1000 r | 21.9 / >1000 | 28.4 / >1000 | 21.9 / >1000 | 28.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t1 | 47.2 / >1000 | 84.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 47.2 / >1000 | 84.4 / >1000 |
| N1 | N | N1.t1 | 35 / >1000 | 55.5 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 35 / >1000 | 55.5 / >1000 |
| N1 | P | N1.t2 | >1000 / >1000 r | >1000 / >1000 r | 35.9 / >1000 | 57 / >1000 | 35.9 / >1000 | 57.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t0 | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 108 / >1000 | 65.6 / >1000 | 111 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t2 | 41.6 / >1000 | 58.6 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 42.5 / >1000 | 59.4 / >1000 |

Struck-site voltage over all runs of hvseila_imp: -0.85 .. 4.16 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvseila_ref (SEILA)

Kind latch (from cells/hvseila_ref/hvseila_ref.v), output Y; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: transparent), d0c0 = (DATA 0, CLK 0: transparent).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**hvseila_ref, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 85.9 / >1000 | 141 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 96.9 / >1000 | 166 / >1000 |
| X1 | P | X1.t1 | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 152 / >1000 | 87.5 / >1000 | 153 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t1 | 106 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 175 / >1000 |
| X2 | P | X2.t3 | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 178 / >1000 | 106 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t3 | >1000 / >1000 r | >1000 / >1000 r | 95.3 / >1000 | 152 / **289** (3.0 ns: 242) | 98.4 / >1000 | 156 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t1 | 109 / >1000 | 181 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 109 / >1000 | 178 / >1000 |
| V | N | V.t2 | >1000 / >1000 r | >1000 / >1000 r | 26.6 / >1000 | 36.9 / >1000 | 26.6 / >1000 | 36.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t1 | 64.8 / >1000 | 122 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 122 / >1000 |
| N1 | N | N1.t1 | 46.2 / >1000 | 77.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 46.2 / >1000 | 77.3 / >1000 |
| N1 | P | N1.t2 | >1000 / >1000 r | >1000 / >1000 r | 47.2 / >1000 | 81.2 / >1000 | 47.2 / >1000 | 81.2 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t0 | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 147 / >1000 | 82.8 / >1000 | 147 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t3 | 42.5 / >1000 | 65.6 / **134** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 43.4 / >1000 | 67.2 / >1000 |

**hvseila_ref, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 64.8 / >1000 | 102 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 72.7 / >1000 | 116 / >1000 |
| X1 | P | X1.t1 | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 106 / >1000 | 65.6 / >1000 | 108 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t1 | 82.8 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 82.8 / >1000 | 127 / >1000 |
| X2 | P | X2.t3 | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 127 / >1000 | 81.2 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t3 | >1000 / >1000 r | >1000 / >1000 r | 74.2 / >1000 | 111 / **402** (3.0 ns: 194) | 75.8 / >1000 | 114 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t1 | 84.4 / >1000 | 130 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 130 / >1000 |
| V | N | V.t2 | >1000 / >1000 r | >1000 / >1000 r | 21.9 / >1000 | 28.4 / >1000 | 21.9 / >1000 | 28.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t1 | 47.2 / >1000 | 84.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 47.2 / >1000 | 84.4 / >1000 |
| N1 | N | N1.t1 | 35 / >1000 | 55.5 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 35 / >1000 | 55.5 / >1000 |
| N1 | P | N1.t2 | >1000 / >1000 r | >1000 / >1000 r | 35.9 / >1000 | 57 / >1000 | 35.9 / >1000 | 57.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t0 | >1000 / >1000 r | >1000 / >1000 r | 60.9 / >1000 | 103 / >1000 | 60.9 / >1000 | 103 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t3 | 34.1 / >1000 | 49.1 / **109** (3.0 ns: 98.4) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 35 / >1000 | 50 / >1000 |

Struck-site voltage over all runs of hvseila_ref: -0.85 .. 4.16 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 14 (14 late recoveries, held; 0 upset).

### hvpplat

Kind latch (from cells/hvpplat/hvpplat.v), output Q; states: d0c1 = (DATA 0, CLK 1: transparent), d1c1 = (DATA 1, CLK 1: transparent), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.17 V, S6 1.17 V; ss d0c1: S3 1.16 V, S6 1.16 V; tt d0c0: S3 1.25 V, S6 1.25 V; tt d0c1: S3 1.23 V, S6 1.23 V.

**hvpplat, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| S1 | N | S1.t1 | 102 / >1000 | 172 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 75.8 / >1000 | 117 / >1000 |
| S1 | P | S1.t2 | >1000 / >1000 r | >1000 / >1000 r | 100 / >1000 | 169 / >1000 | 78.1 / >1000 | 116 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 79.7 / >1000 | 152 / >1000 | 79.7 / >1000 | 152 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 84.4 / >1000 | 169 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 169 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t1 | 4.38 / >1000 | 5.62 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 3.75 / >1000 | 5.62 / >1000 |
| S4 | N | S4.t1 | 82.8 / >1000 | 147 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 58.6 / >1000 | 96.9 / >1000 |
| S4 | P | S4.t3 | >1000 / >1000 r | >1000 / >1000 r | 75.8 / >1000 | 139 / >1000 | 56.2 / >1000 | 89.1 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t2 | >1000 / >1000 r | >1000 / >1000 r | 78.1 / >1000 | 150 / >1000 | 78.1 / >1000 | 150 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t0 | 82.8 / >1000 | 166 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 82.8 / >1000 | 166 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t2 | 4.38 / >1000 | 5.62 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 3.75 / >1000 | 5.62 / >1000 |

**hvpplat, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| S1 | N | S1.t1 | 77.3 / >1000 | 122 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 59.4 / >1000 | 87.5 / >1000 |
| S1 | P | S1.t2 | >1000 / >1000 r | >1000 / >1000 r | 75 / >1000 | 119 / >1000 | 61.7 / >1000 | 85.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 56.2 / >1000 | 102 / >1000 | 55.5 / >1000 | 102 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 60.9 / >1000 | 117 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 60.2 / >1000 | 116 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t1 | 3.12 / >1000 | 3.75 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 2.5 / >1000 | 3.75 / >1000 |
| S4 | N | S4.t1 | 61.7 / >1000 | 103 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 45.3 / >1000 | 69.5 / >1000 |
| S4 | P | S4.t3 | >1000 / >1000 r | >1000 / >1000 r | 55.5 / >1000 | 95.3 / >1000 | 43.4 / >1000 | 64.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t2 | >1000 / >1000 r | >1000 / >1000 r | 54.7 / >1000 | 102 / >1000 | 54.7 / >1000 | 102 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t0 | 59.4 / >1000 | 116 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 58.6 / >1000 | 114 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t2 | 3.12 / >1000 | 3.75 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 2.5 / >1000 | 3.75 / >1000 |

Struck-site voltage over all runs of hvpplat: -0.81 .. 4.11 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvdff_rh1 (proposed 1)

Kind ff (from cells/hvdff_rh1/hvdff_rh1.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding), d1c1 = (DATA 1, CLK 1: holding), d1c0 = (DATA 1, CLK 0: holding), d0c0 = (DATA 0, CLK 0: holding).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.13 V, S6 1.17 V; ss d0c1: S3 1.22 V, S6 1.16 V; tt d0c0: S3 1.16 V, S6 1.24 V; tt d0c1: S3 1.28 V, S6 1.23 V.

**hvdff_rh1, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t0 | 84.4 / >1000 | 141 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 96.9 / >1000 | 166 / >1000 |
| X1 | P | X1.t2 | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 152 / >1000 | 87.5 / >1000 | 153 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t3 | 106 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 178 / >1000 |
| X2 | P | X2.t0 | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 178 / >1000 | 105 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t4 | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 166 / >1000 | 108 / >1000 | 169 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t5 | 117 / >1000 | 188 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 119 / >1000 | 191 / >1000 |
| V | N | V.t0 | >1000 / >1000 r | >1000 / >1000 r | 42.5 / >1000 | 53.1 / >1000 | 42.5 / >1000 | 53.1 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t3 | 84.4 / >1000 | 147 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 147 / >1000 |
| N1 | N | N1.t0 | 95.3 / >1000 | 145 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 57.8 / >1000 | 92.2 / >1000 |
| N1 | P | N1.t1 | >1000 / >1000 r | >1000 / >1000 r | 93.8 / >1000 | 144 / >1000 | 58.6 / >1000 | 95.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t2 | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 159 / >1000 | 93.8 / >1000 | 162 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t1 | 57 / >1000 | 82.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 57 / >1000 | 82.8 / >1000 |
| S1 | N | S1.t0 | 79.7 / >1000 | 125 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 76.6 / >1000 | 120 / >1000 |
| S1 | P | S1.t2 | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 127 / >1000 | 77.3 / >1000 | 116 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 175 / >1000 | 92.2 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 93.8 / >1000 | 181 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 93.8 / >1000 | 181 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t0 | 6.88 / >1000 | 8.75 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 8.75 / >1000 | 10.6 / >1000 |
| S4 | N | S4.t2 | 75 / >1000 | 114 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 62.5 / >1000 | 102 / >1000 |
| S4 | P | S4.t0 | >1000 / >1000 r | >1000 / >1000 r | 77.3 / >1000 | 117 / >1000 | 60.2 / >1000 | 95.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t1 | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 162 / >1000 | 87.5 / >1000 | 162 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t0 | 92.2 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 178 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t2 | 3.75 / >1000 | 5.62 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 3.75 / >1000 | 5 / >1000 |

**hvdff_rh1, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t0 | 64.8 / >1000 | 102 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 71.9 / >1000 | 117 / >1000 |
| X1 | P | X1.t2 | >1000 / >1000 r | >1000 / >1000 r | 64.8 / >1000 | 106 / >1000 | 64.8 / >1000 | 108 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t3 | 81.2 / >1000 | 128 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 82.8 / >1000 | 128 / >1000 |
| X2 | P | X2.t0 | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 127 / >1000 | 79.7 / >1000 | 125 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t4 | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 122 / >1000 | 85.9 / >1000 | 123 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t5 | 92.2 / >1000 | 138 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 139 / >1000 |
| V | N | V.t0 | >1000 / >1000 r | >1000 / >1000 r | 35 / >1000 (3.0 ns: 188) | 42.5 / >1000 (3.0 ns: 79.7) | 35 / >1000 (3.0 ns: 212) | 42.5 / >1000 (3.0 ns: 79.7) | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t3 | 62.5 / >1000 | 103 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 62.5 / >1000 | 103 / >1000 |
| N1 | N | N1.t0 | 71.1 / >1000 | 109 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 45.3 / >1000 | 67.2 / >1000 |
| N1 | P | N1.t1 | >1000 / >1000 r | >1000 / >1000 r | 71.1 / >1000 | 106 / >1000 | 46.2 / >1000 | 68.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t2 | >1000 / >1000 r | >1000 / >1000 r | 68.8 / >1000 | 114 / >1000 | 70.3 / >1000 | 116 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t1 | 46.2 / >1000 | 63.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 46.2 / >1000 | 63.3 / >1000 |
| S1 | N | S1.t0 | 62.5 / >1000 | 92.2 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 60.2 / >1000 | 89.1 / >1000 |
| S1 | P | S1.t2 | >1000 / >1000 r | >1000 / >1000 r | 62.5 / >1000 | 92.2 / >1000 | 60.2 / >1000 | 84.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t2 | >1000 / >1000 r | >1000 / >1000 r | 65.6 / >1000 | 119 / >1000 | 64.8 / >1000 | 117 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 68.8 / >1000 | 128 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 68 / >1000 | 127 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t0 | 4.38 / >1000 | 5.62 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 6.25 / >1000 | 7.5 / >1000 |
| S4 | N | S4.t2 | 58.6 / >1000 | 84.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 48.1 / >1000 | 74.2 / >1000 |
| S4 | P | S4.t0 | >1000 / >1000 r | >1000 / >1000 r | 59.4 / >1000 | 87.5 / >1000 | 47.2 / >1000 | 68.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t1 | >1000 / >1000 r | >1000 / >1000 r | 62.5 / >1000 | 111 / >1000 | 62.5 / >1000 | 111 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t0 | 67.2 / >1000 | 125 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 67.2 / >1000 | 125 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t2 | 2.5 / >1000 | 3.75 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 2.5 / >1000 | 3.12 / >1000 |

Struck-site voltage over all runs of hvdff_rh1: -0.85 .. 4.16 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 26 (26 late recoveries, held; 0 upset).

### hvdff_rh2 (proposed 2)

Kind ff (from cells/hvdff_rh2/hvdff_rh2.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding), d1c1 = (DATA 1, CLK 1: holding), d1c0 = (DATA 1, CLK 0: holding), d0c0 = (DATA 0, CLK 0: holding).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.22 V, S6 1.19 V; ss d0c1: S3 1.21 V, S6 1.18 V; tt d0c0: S3 1.28 V, S6 1.26 V; tt d0c1: S3 1.27 V, S6 1.25 V.

**hvdff_rh2, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t0 | 156 / >1000 | 247 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 127 / >1000 | 202 / >1000 |
| X1 | P | X1.t3 | >1000 / >1000 r | >1000 / >1000 r | 159 / >1000 | 261 / >1000 | 117 / >1000 | 191 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t0 | 105 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 106 / >1000 | 175 / >1000 |
| X2 | P | X2.t2 | >1000 / >1000 r | >1000 / >1000 r | 105 / >1000 | 175 / >1000 | 103 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t0 | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 148 / >1000 | 93.8 / >1000 | 150 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t2 | 102 / >1000 | 169 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 103 / >1000 | 172 / >1000 |
| V | N | V.t1 | >1000 / >1000 r | >1000 / >1000 r | 18.8 / >1000 | 27.5 / >1000 | 18.8 / >1000 | 27.5 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t2 | 55.5 / >1000 | 109 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 55.5 / >1000 | 109 / >1000 |
| N1 | N | N1.t2 | 96.9 / >1000 | 148 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 59.4 / >1000 | 93.8 / >1000 |
| N1 | P | N1.t3 | >1000 / >1000 r | >1000 / >1000 r | 96.9 / >1000 | 147 / >1000 | 60.9 / >1000 | 96.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t3 | >1000 / >1000 r | >1000 / >1000 r | 90.6 / >1000 | 159 / >1000 | 93.8 / >1000 | 162 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t1 | 56.2 / >1000 | 82.8 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 56.2 / >1000 | 82.8 / >1000 |
| S1 | N | S1.t2 | 108 / >1000 | 169 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 128 / >1000 |
| S1 | P | S1.t1 | >1000 / >1000 r | >1000 / >1000 r | 114 / >1000 | 178 / >1000 | 87.5 / >1000 | 128 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t1 | >1000 / >1000 r | >1000 / >1000 r | 85.9 / >1000 | 166 / >1000 | 85.9 / >1000 | 166 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 89.1 / >1000 | 175 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 87.5 / >1000 | 172 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t0 | 6.25 / >1000 | 8.12 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 5.62 / >1000 | 7.5 / >1000 |
| S4 | N | S4.t0 | 77.3 / >1000 | 117 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 64.1 / >1000 | 103 / >1000 |
| S4 | P | S4.t1 | >1000 / >1000 r | >1000 / >1000 r | 79.7 / >1000 | 120 / >1000 | 61.7 / >1000 | 96.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t0 | >1000 / >1000 r | >1000 / >1000 r | 89.1 / >1000 | 166 / >1000 | 89.1 / >1000 | 166 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t1 | 93.8 / >1000 | 181 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 92.2 / >1000 | 178 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t1 | 4.38 / >1000 | 6.25 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 4.38 / >1000 | 6.25 / >1000 |

**hvdff_rh2, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t0 | 119 / >1000 | 181 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 98.4 / >1000 | 148 / >1000 |
| X1 | P | X1.t3 | >1000 / >1000 r | >1000 / >1000 r | 120 / >1000 | 191 / >1000 | 92.2 / >1000 | 139 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| X2 | N | X2.t0 | 81.2 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 81.2 / >1000 | 127 / >1000 |
| X2 | P | X2.t2 | >1000 / >1000 r | >1000 / >1000 r | 79.7 / >1000 | 125 / >1000 | 79.7 / >1000 | 125 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | N | Y.t0 | >1000 / >1000 r | >1000 / >1000 r | 71.9 / >1000 | 109 / >1000 | 73.4 / >1000 | 109 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Y | P | Y.t2 | 78.1 / >1000 | 122 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 78.1 / >1000 | 123 / >1000 |
| V | N | V.t1 | >1000 / >1000 r | >1000 / >1000 r | 15.6 / >1000 | 20.9 / >1000 | 15.6 / >1000 | 20.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| V | P | V.t2 | 39.7 / >1000 | 73.4 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 38.8 / >1000 | 72.7 / >1000 |
| N1 | N | N1.t2 | 73.4 / >1000 | 111 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 47.2 / >1000 | 68.8 / >1000 |
| N1 | P | N1.t3 | >1000 / >1000 r | >1000 / >1000 r | 73.4 / >1000 | 111 / >1000 | 48.1 / >1000 | 71.9 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | N | Z.t3 | >1000 / >1000 r | >1000 / >1000 r | 68.8 / >1000 | 112 / >1000 | 69.5 / >1000 | 114 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| Z | P | Z.t1 | 45.3 / >1000 | 62.5 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 46.2 / >1000 | 62.5 / >1000 |
| S1 | N | S1.t2 | 84.4 / >1000 | 123 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 67.2 / >1000 | 96.9 / >1000 |
| S1 | P | S1.t1 | >1000 / >1000 r | >1000 / >1000 r | 89.1 / >1000 | 131 / >1000 | 69.5 / >1000 | 95.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | N | S2.t1 | >1000 / >1000 r | >1000 / >1000 r | 60.9 / >1000 | 111 / >1000 | 60.2 / >1000 | 111 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S2 | P | S2.t0 | 64.8 / >1000 | 122 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 63.3 / >1000 | 120 / >1000 |
| S3 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S3 | P | S3.t0 | 4.38 / >1000 | 5 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 3.75 / >1000 | 4.38 / >1000 |
| S4 | N | S4.t0 | 60.2 / >1000 | 87.5 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 50 / >1000 | 75.8 / >1000 |
| S4 | P | S4.t1 | >1000 / >1000 r | >1000 / >1000 r | 60.9 / >1000 | 89.1 / >1000 | 48.1 / >1000 | 70.3 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | N | S5.t0 | >1000 / >1000 r | >1000 / >1000 r | 64.1 / >1000 | 114 / >1000 | 64.1 / >1000 | 114 / >1000 | >1000 / >1000 r | >1000 / >1000 r |
| S5 | P | S5.t1 | 68.8 / >1000 | 127 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 67.2 / >1000 | 125 / >1000 |
| S6 | N | - | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| S6 | P | S6.t1 | 3.12 / >1000 | 4.38 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 3.12 / >1000 | 3.75 / >1000 |

Struck-site voltage over all runs of hvdff_rh2: -0.87 .. 4.17 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvdff_tg_clock

Kind ff (from cells/hvdff_tg/hvdff_tg.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**hvdff_tg_clock, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| a_237_54 | N | a_237_54.t1 | - | - | - | - | - | - | - | - |
| a_237_54 | P | a_237_54.t3 | - | - | - | - | - | - | - | - |
| a_305_2192 | N | a_305_2192.t3 | - | - | - | - | - | - | - | - |
| a_305_2192 | P | a_305_2192.t5 | - | - | - | - | - | - | - | - |

**hvdff_tg_clock, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| a_237_54 | N | a_237_54.t1 | - | - | - | - | - | - | - | - |
| a_237_54 | P | a_237_54.t3 | - | - | - | - | - | - | - | - |
| a_305_2192 | N | a_305_2192.t3 | - | - | - | - | - | - | - | - |
| a_305_2192 | P | a_305_2192.t5 | - | - | - | - | - | - | - | - |

### hvdff_rh1_clock

Kind ff (from cells/hvdff_rh1/hvdff_rh1.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.14 V, S6 1.14 V; ss d0c1: S3 1.19 V, S6 1.14 V; tt d0c0: S3 1.18 V, S6 1.22 V; tt d0c1: S3 1.25 V, S6 1.22 V.

**hvdff_rh1_clock, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t3 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 162 / >1000 | 284 / >1000 | 156 / >1000 | 280 / >1000 |
| CKAN | P | CKAN.t2 | 153 / >1000 | 261 / >1000 | 141 / >1000 | 247 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKBN | N | CKBN.t6 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 142 / >1000 | 261 / >1000 | 136 / >1000 | 252 / >1000 |
| CKBN | P | CKBN.t4 | 138 / >1000 | 242 / >1000 | 122 / >1000 | 221 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t5 | 139 / >1000 | 256 / >1000 | 141 / >1000 | 261 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 123 / >1000 | 221 / >1000 | 122 / >1000 | 219 / >1000 |
| CKB | N | CKB.t2 | 128 / >1000 | 242 / >1000 | 131 / >1000 | 247 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKB | P | CKB.t5 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 114 / >1000 | 207 / >1000 | 112 / >1000 | 207 / >1000 |

**hvdff_rh1_clock, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t3 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 120 / >1000 | 200 / >1000 | 117 / >1000 | 194 / >1000 |
| CKAN | P | CKAN.t2 | 117 / >1000 | 191 / >1000 | 109 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKBN | N | CKBN.t6 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 105 / >1000 | 181 / >1000 | 100 / >1000 | 172 / >1000 |
| CKBN | P | CKBN.t4 | 103 / >1000 | 175 / >1000 | 92.2 / >1000 | 159 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t5 | 102 / >1000 | 178 / >1000 | 103 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 93.8 / >1000 | 162 / >1000 | 92.2 / >1000 | 159 / >1000 |
| CKB | N | CKB.t2 | 92.2 / >1000 | 166 / >1000 | 95.3 / >1000 | 169 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKB | P | CKB.t5 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 85.9 / >1000 | 148 / >1000 | 84.4 / >1000 | 148 / >1000 |

Struck-site voltage over all runs of hvdff_rh1_clock: -0.77 .. 4.04 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvdff_rh1_1chain

Kind ff (from cells/hvdff_rh1/hvdff_rh1.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.14 V, S6 1.14 V; ss d0c1: S3 1.19 V, S6 1.14 V; tt d0c0: S3 1.18 V, S6 1.22 V; tt d0c1: S3 1.25 V, S6 1.22 V.

**hvdff_rh1_1chain, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t3 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 188 / **420** | 317 / **491** | 175 / **425** | 303 / **448** |
| CKAN | P | CKAN.t2 | 184 / >1000 | 303 / **481** (3.0 ns: 472) | 159 / **481** (3.0 ns: 430) | 266 / **397** (3.0 ns: 392) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t5 | 162 / >1000 | 289 / >1000 | 166 / **844** (3.0 ns: 695) | 289 / **448** (3.0 ns: 444) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 145 / >1000 | 252 / >1000 | 144 / **308** | 247 / **350** |

**hvdff_rh1_1chain, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t3 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 141 / **617** | 226 / **383** | 133 / **734** (3.0 ns: 727) | 214 / **355** |
| CKAN | P | CKAN.t2 | 142 / >1000 | 221 / **481** (3.0 ns: 434) | 123 / **828** (3.0 ns: 491) | 197 / **331** (3.0 ns: 317) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t5 | 119 / >1000 | 200 / >1000 | 123 / >1000 (3.0 ns: 984) | 202 / **350** (3.0 ns: 336) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 114 / >1000 | 184 / >1000 | 111 / **609** (3.0 ns: 602) | 181 / **294** |

Struck-site voltage over all runs of hvdff_rh1_1chain: -0.76 .. 4.04 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 37 (32 late recoveries, held; 5 upset).

### hvdff_rh2_clock

Kind ff (from cells/hvdff_rh2/hvdff_rh2.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.18 V, S6 1.16 V; ss d0c1: S3 1.18 V, S6 1.16 V; tt d0c0: S3 1.25 V, S6 1.23 V; tt d0c1: S3 1.25 V, S6 1.23 V.

**hvdff_rh2_clock, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 159 / >1000 | 284 / >1000 | 156 / >1000 | 275 / >1000 |
| CKAN | P | CKAN.t1 | 152 / >1000 | 261 / >1000 | 141 / >1000 | 242 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKBN | N | CKBN.t6 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 139 / >1000 | 256 / >1000 | 133 / >1000 | 247 / >1000 |
| CKBN | P | CKBN.t2 | 133 / >1000 | 238 / >1000 | 119 / >1000 | 214 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t2 | 138 / >1000 | 256 / >1000 | 141 / >1000 | 256 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 123 / >1000 | 221 / >1000 | 120 / >1000 | 219 / >1000 |
| CKB | N | CKB.t3 | 128 / >1000 | 242 / >1000 | 130 / >1000 | 242 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKB | P | CKB.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 112 / >1000 | 207 / >1000 | 111 / >1000 | 205 / >1000 |

**hvdff_rh2_clock, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 119 / >1000 | 197 / >1000 | 116 / >1000 | 194 / >1000 |
| CKAN | P | CKAN.t1 | 117 / >1000 | 191 / >1000 | 108 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKBN | N | CKBN.t6 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 102 / >1000 | 175 / >1000 | 96.9 / >1000 | 169 / >1000 |
| CKBN | P | CKBN.t2 | 100 / >1000 | 169 / >1000 | 89.1 / >1000 | 153 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t2 | 100 / >1000 | 175 / >1000 | 103 / >1000 | 178 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 93.8 / >1000 | 159 / >1000 | 92.2 / >1000 | 159 / >1000 |
| CKB | N | CKB.t3 | 92.2 / >1000 | 166 / >1000 | 93.8 / >1000 | 166 / >1000 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKB | P | CKB.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 84.4 / >1000 | 148 / >1000 | 84.4 / >1000 | 147 / >1000 |

Struck-site voltage over all runs of hvdff_rh2_clock: -0.76 .. 4.04 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

### hvdff_rh2_1chain

Kind ff (from cells/hvdff_rh2/hvdff_rh2.v), output Q; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: holding, D -> !DATA), d0c0 = (DATA 0, CLK 0: holding, D -> !DATA).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

Weak storage nodes in the golden runs (on their side of VDD/2 but within 15 % VDD of it; judged by that side only): ss d0c0: S3 1.18 V, S6 1.16 V; ss d0c1: S3 1.18 V, S6 1.16 V; tt d0c0: S3 1.25 V, S6 1.23 V; tt d0c1: S3 1.25 V, S6 1.23 V.

**hvdff_rh2_1chain, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 184 / **364** | 317 / **481** | 175 / **317** | 298 / **430** |
| CKAN | P | CKAN.t1 | 184 / >1000 | 298 / >1000 | 156 / **688** (3.0 ns: 625) | 266 / **402** | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t2 | 159 / >1000 | 289 / >1000 | 166 / >1000 | 289 / **462** (3.0 ns: 458) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 145 / >1000 | 252 / >1000 | 142 / **252** | 247 / **336** |

**hvdff_rh2_1chain, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKAN | N | CKAN.t0 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 139 / **439** | 223 / **373** | 133 / **308** | 214 / **336** |
| CKAN | P | CKAN.t1 | 142 / >1000 | 221 / >1000 (3.0 ns: 922) | 122 / >1000 | 197 / **345** (3.0 ns: 331) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | N | CKA.t2 | 119 / >1000 | 200 / >1000 | 122 / >1000 | 202 / **416** (3.0 ns: 383) | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r |
| CKA | P | CKA.t4 | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | >1000 / >1000 r | 112 / >1000 | 184 / >1000 | 111 / **261** | 181 / **275** |

Struck-site voltage over all runs of hvdff_rh2_1chain: -0.76 .. 4.04 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 19 (14 late recoveries, held; 5 upset).

### fault1_reverted

Planted fault (bench/seu/faults.py), generated from the real cells' netlists.

Kind latch (from cells/hvseila_imp/hvseila_imp.v), output Y; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: transparent), d0c0 = (DATA 0, CLK 0: transparent).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**fault1_reverted, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 85.9 / >1000 | 141 / >1000 | - | - | - | - | - | - |
| X1 | P | X1.t1 | - | - | 87.5 / >1000 | 152 / >1000 | - | - | - | - |
| X2 | N | X2.t1 | 106 / >1000 | 175 / >1000 | - | - | - | - | - | - |
| X2 | P | X2.t3 | - | - | 106 / >1000 | 178 / >1000 | - | - | - | - |
| Y | N | Y.t3 | - | - | 93.8 / >1000 | 150 / **289** (3.0 ns: 238) | - | - | - | - |
| Y | P | Y.t2 | 108 / >1000 | 178 / >1000 | - | - | - | - | - | - |
| V | N | V.t2 | - | - | 26.6 / >1000 | 36.9 / >1000 | - | - | - | - |
| V | P | V.t1 | 64.8 / >1000 | 122 / >1000 | - | - | - | - | - | - |
| N1 | N | N1.t1 | 46.2 / >1000 | 77.3 / >1000 | - | - | - | - | - | - |
| N1 | P | N1.t2 | - | - | 47.2 / >1000 | 81.2 / >1000 | - | - | - | - |
| Z | N | Z.t0 | - | - | 81.2 / >1000 | 145 / >1000 | - | - | - | - |
| Z | P | Z.t2 | 41.6 / >1000 | 64.1 / **133** | - | - | - | - | - | - |

**fault1_reverted, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | N | X1.t3 | 64.8 / >1000 | 102 / >1000 | - | - | - | - | - | - |
| X1 | P | X1.t1 | - | - | 64.8 / >1000 | 106 / >1000 | - | - | - | - |
| X2 | N | X2.t1 | 82.8 / >1000 | 127 / >1000 | - | - | - | - | - | - |
| X2 | P | X2.t3 | - | - | 81.2 / >1000 | 127 / >1000 | - | - | - | - |
| Y | N | Y.t3 | - | - | 73.4 / >1000 | 111 / **430** (3.0 ns: 194) | - | - | - | - |
| Y | P | Y.t2 | 82.8 / >1000 | 130 / >1000 | - | - | - | - | - | - |
| V | N | V.t2 | - | - | 21.9 / >1000 | 28.4 / >1000 | - | - | - | - |
| V | P | V.t1 | 47.2 / >1000 | 84.4 / >1000 | - | - | - | - | - | - |
| N1 | N | N1.t1 | 35 / >1000 | 55.5 / >1000 | - | - | - | - | - | - |
| N1 | P | N1.t2 | - | - | 35.9 / >1000 | 57 / >1000 | - | - | - | - |
| Z | N | Z.t0 | - | - | 60.2 / >1000 | 102 / >1000 | - | - | - | - |
| Z | P | Z.t2 | 33.1 / >1000 | 48.1 / **109** (3.0 ns: 96.9) | - | - | - | - | - | - |

Struck-site voltage over all runs of fault1_reverted: -0.85 .. 4.09 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 11 (11 late recoveries, held; 0 upset).

### fault2_onechain

Planted fault (bench/seu/faults.py), generated from the real cells' netlists.

Kind latch (from cells/hvseila_imp/hvseila_imp.v), output Y; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: transparent), d0c0 = (DATA 0, CLK 0: transparent).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**fault2_onechain, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKA | N | CKA.t0 | 122 / >1000 | 238 / >1000 | 128 / >1000 | 242 / **388** | - | - | - | - |
| CKA | P | CKA.t1 | - | - | - | - | - | - | - | - |
| CKAN | N | CKAN.t0 | - | - | - | - | - | - | - | - |
| CKAN | P | CKAN.t1 | 133 / >1000 | 238 / **378** (3.0 ns: 373) | 114 / >1000 (3.0 ns: 1000) | 209 / **312** | - | - | - | - |

**fault2_onechain, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKA | N | CKA.t0 | 85.9 / >1000 | 159 / >1000 | 90.6 / >1000 | 162 / **364** (3.0 ns: 327) | - | - | - | - |
| CKA | P | CKA.t1 | - | - | - | - | - | - | - | - |
| CKAN | N | CKAN.t0 | - | - | - | - | - | - | - | - |
| CKAN | P | CKAN.t1 | 100 / >1000 | 169 / **406** (3.0 ns: 397) | 85.9 / >1000 | 148 / **308** (3.0 ns: 266) | - | - | - | - |

Struck-site voltage over all runs of fault2_onechain: -0.73 .. 4.03 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 12 (12 late recoveries, held; 0 upset).

### fault2_twochain

Planted fault (bench/seu/faults.py), generated from the real cells' netlists.

Kind latch (from cells/hvseila_imp/hvseila_imp.v), output Y; states: d0c1 = (DATA 0, CLK 1: holding, D -> !DATA), d1c1 = (DATA 1, CLK 1: holding, D -> !DATA), d1c0 = (DATA 1, CLK 0: transparent), d0c0 = (DATA 0, CLK 0: transparent).
Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the largest drain area of the struck type.

**fault2_twochain, tt** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKA | N | CKA.t0 | 98.4 / >1000 | 203 / >1000 | 102 / >1000 | 207 / >1000 | - | - | - | - |
| CKA | P | CKA.t1 | - | - | - | - | - | - | - | - |
| CKAN | N | CKAN.t0 | - | - | - | - | - | - | - | - |
| CKAN | P | CKAN.t1 | 109 / >1000 | 203 / >1000 | 102 / >1000 | 194 / >1000 | - | - | - | - |

**fault2_twochain, ss** (extracted; `python3 bench/seu/seu.py --plan full --jobs 6 --out build/seu/full`)

| node | hit | site | d0c1 eq1 | d0c1 dexp | d1c1 eq1 | d1c1 dexp | d1c0 eq1 | d1c0 dexp | d0c0 eq1 | d0c0 dexp |
|---|---|---|---|---|---|---|---|---|---|---|
| CKA | N | CKA.t0 | 66.4 / >1000 | 131 / >1000 | 69.5 / >1000 | 134 / >1000 | - | - | - | - |
| CKA | P | CKA.t1 | - | - | - | - | - | - | - | - |
| CKAN | N | CKAN.t0 | - | - | - | - | - | - | - | - |
| CKAN | P | CKAN.t1 | 81.2 / >1000 | 144 / >1000 | 74.2 / >1000 | 134 / >1000 | - | - | - | - |

Struck-site voltage over all runs of fault2_twochain: -0.74 .. 4.03 V; non-monotonic cases (a charge above the first failure passes): 0; transients repeated with a smaller step: 0; runs not clean at the looks 2.5/3.0 ns after the strike with the output right, judged again 8.0/8.5 ns after it: 0 (0 late recoveries, held; 0 upset).

## Plots

* `build/seu/plots/hvdff_tg.png` (not committed)
* `build/seu/plots/hvseila_imp.png` (not committed)
* `build/seu/plots/hvseila_ref.png` (not committed)
* `build/seu/plots/hvpplat.png` (not committed)
* `build/seu/plots/hvdff_rh1.png` (not committed)
* `build/seu/plots/hvdff_rh2.png` (not committed)
* `build/seu/plots/hvdff_tg_clock.png` (not committed)
* `build/seu/plots/hvdff_rh1_clock.png` (not committed)
* `build/seu/plots/hvdff_rh1_1chain.png` (not committed)
* `build/seu/plots/hvdff_rh2_clock.png` (not committed)
* `build/seu/plots/hvdff_rh2_1chain.png` (not committed)
* `build/seu/plots/fault1_reverted.png` (not committed)
* `build/seu/plots/fault2_onechain.png` (not committed)
* `build/seu/plots/fault2_twochain.png` (not committed)

## Run

1904 cases, 21395 transients, 1232 s wall with 6 ngspice processes on a 6-CPU machine, 6936 CPU-seconds (ngspice and Python; about 58 min on 2 cores, 14 min on 8); load average of the shared machine at the end: 7.0 8.6 7.3. Raw tables: `runs.tsv`, `cases.tsv` beside the results file.
