# tuffslice cells

Written by `make check` (checks/report.py) from what the build measured into build/reports/cells.md; `make reports` copies it here. Do not edit.

| cell | kind | size (um) | area (um2) | devices | DRC in context | LVS (KLayout) | XOR vs kit |
|---|---|---|---|---|---|---|---|
| hvinv_x1 | logic | 1.44 x 6.30 | 9.07 | 2 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvinv_x1) | distinct from all 130 kit cells |
| hvinv_x2 | logic | 2.40 x 6.30 | 15.12 | 4 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvinv_x2) | distinct from all 130 kit cells |
| hvinv_x4 | logic | 3.84 x 6.30 | 24.19 | 8 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvinv_x4) | distinct from all 130 kit cells |
| hvbuf_x2 | logic | 3.36 x 6.30 | 21.17 | 6 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvbuf_x2) | distinct from all 130 kit cells |
| hvbuf_x4 | logic | 5.76 x 6.30 | 36.29 | 12 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvbuf_x4) | distinct from all 130 kit cells |
| hvnand2_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvnand2_x1) | distinct from all 130 kit cells |
| hvnor2_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvnor2_x1) | distinct from all 130 kit cells |
| hvmux2_x1 | logic | 6.72 x 6.30 | 42.34 | 12 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvmux2_x1) | distinct from all 130 kit cells |
| hvtinv_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvtinv_x1) | distinct from all 130 kit cells |
| hvtg_x1 | logic | 1.44 x 6.30 | 9.07 | 2 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvtg_x1) | distinct from all 130 kit cells |
| hvcel2_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvcel2_x1) | distinct from all 130 kit cells |
| hvdcb_x2 | logic | 6.24 x 6.30 | 39.31 | 8 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdcb_x2) | distinct from all 130 kit cells |
| hvtiehi | tie | 1.44 x 6.30 | 9.07 | 2 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvtiehi) | distinct from all 130 kit cells |
| hvtielo | tie | 1.44 x 6.30 | 9.07 | 2 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvtielo) | distinct from all 130 kit cells |
| hvdecap_8 | decap | 3.84 x 6.30 | 24.19 | 8 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdecap_8) | distinct from all 130 kit cells |
| hvdecap_16 | decap | 7.68 x 6.30 | 48.38 | 16 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdecap_16) | distinct from all 130 kit cells |
| hvtap | tap | 0.96 x 6.30 | 6.05 | 0 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvtap) | distinct from all 130 kit cells |
| hvfill_1 | fill | 0.48 x 6.30 | 3.02 | 0 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvfill_1) | distinct from all 130 kit cells |
| hvfill_2 | fill | 0.96 x 6.30 | 6.05 | 0 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvfill_2) | distinct from all 130 kit cells |
| hvfill_4 | fill | 1.92 x 6.30 | 12.10 | 0 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvfill_4) | distinct from all 130 kit cells |
| hvfill_8 | fill | 3.84 x 6.30 | 24.19 | 0 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvfill_8) | distinct from all 130 kit cells |
| hvdff_tg | storage | 6.24 x 12.60 | 78.62 | 22 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdff_tg) | distinct from all 130 kit cells |
| hvseila_imp | storage | 7.68 x 12.60 | 96.77 | 32 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvseila_imp) | distinct from all 130 kit cells |
| hvseila_ref | storage | 7.68 x 12.60 | 96.77 | 32 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvseila_ref) | distinct from all 130 kit cells |
| hvpplat | storage | 6.72 x 12.60 | 84.67 | 26 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvpplat) | distinct from all 130 kit cells |
| hvdff_rh1 | storage | 17.28 x 12.60 | 217.73 | 64 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdff_rh1) | distinct from all 130 kit cells |
| hvdff_rh2 | storage | 16.80 x 12.60 | 211.68 | 62 | clean (one run over every context: build/drc_runs/contexts/cells.gds) | match (kit LVS: match; port order as the Verilog model; build/lvs/hvdff_rh2) | distinct from all 130 kit cells |

Abutment array (every cell beside every other, both orientations, rows flipped and not): DRC clean.

How each figure was made:

- size, area, devices: `build/cmake/tuffgen --out build` (table `build/gds/cells.tsv`); devices counted from the schematic the layout was built from.
- DRC: `python3 checks/drc.py build/drc/<cell>.gds` = the kit's `run_drc.py --no_density` (full deck) on the cell between hvtap cells (device-less cells between hvdecap_8 cells); the array: `python3 checks/drc.py build/gds/abut_array.gds`.
- LVS: `python3 checks/lvs.py <cell>` = the kit's `run_lvs.py` on the same context against the hand-written schematic (converted to M-form CDL by `checks/cdl.py`); verdict read from the log.
- XOR: `python3 checks/xor_kit.py --self-test build/gds/*.gds` (Activ, GatPoly, Metal1; 8 orientations; the self-test plants a mirrored copy of sg13g2_inv_1 and must catch it).

## Node pairs (spacing measured on the GDS)

Check: pass (6 cells, self-test 11 cases (damaged caught, passing passed)).

| cell | pair | halves | judged on | distance (um) | minimum (um) | all shapes, same layer (um) | verdict |
|---|---|---|---|---|---|---|---|
| hvdcb_x2 | CKA / CKB | A / B | drains | 5.260 | 2 | 5.260 | ok |
| hvdcb_x2 | CKAN / CKBN | A / B | drains | 2.020 | 2 | 2.020 | ok |
| hvdcb_x2 | CKA / CKBN | A / B | drains | 3.640 | 2 | 3.640 | ok |
| hvdcb_x2 | CKAN / CKB | A / B | drains | 3.640 | 2 | 3.640 | ok |
| hvseila_imp | X1 / X2 | A / B | drains | 2.275 | 2 | 0.180 | ok |
| hvseila_imp | Y / Z | A / B | drains | 3.587 | 2 | 0.190 | ok |
| hvseila_imp | X1 / Z | A / B | drains | 5.292 | 2 | 0.235 | ok |
| hvseila_imp | X2 / N1 | B / A | drains | 3.352 | 2 | 0.250 | ok |
| hvseila_imp | CKA / CKB | A / B | gate poly | 2.141 | 2 | 2.141 | ok |
| hvseila_imp | CKAN / CKBN | A / B | gate poly | 2.362 | 2 | 2.362 | ok |
| hvseila_ref | X1 / X2 | A / B | drains | 2.275 | 2 | 0.180 | ok |
| hvseila_ref | Y / Z | A / B | drains | 3.587 | 2 | 0.235 | ok |
| hvseila_ref | X1 / Z | A / B | drains | 5.292 | 2 | 0.235 | ok |
| hvseila_ref | X2 / N1 | B / A | drains | 3.352 | 2 | 0.250 | ok |
| hvseila_ref | CKA / CKB | A / B | gate poly | 2.141 | 2 | 2.141 | ok |
| hvseila_ref | CKAN / CKBN | A / B | gate poly | 2.362 | 2 | 2.362 | ok |
| hvpplat | S1 / S4 | A / B | drains | 2.159 | 2 | 0.628 | ok |
| hvpplat | S1 / S5 | A / B | drains | 2.080 | 2 | 0.215 | ok |
| hvpplat | S1 / S6 | A / B | drains | 3.127 | 2 | 0.380 | ok |
| hvpplat | S2 / S4 | A / B | drains | 2.080 | 2 | 0.190 | ok |
| hvpplat | S2 / S5 | A / B | drains | 4.161 | 2 | 0.658 | ok |
| hvpplat | S2 / S6 | A / B | drains | 5.448 | 2 | 0.190 | ok |
| hvpplat | S3 / S4 | A / B | drains | 3.127 | 2 | 0.380 | ok |
| hvpplat | S3 / S5 | A / B | drains | 5.448 | 2 | 0.190 | ok |
| hvpplat | CKA / CKB | A / B | gate poly | 3.384 | 2 | 3.384 | ok |
| hvpplat | CKAN / CKBN | A / B | gate poly | 2.709 | 2 | 2.709 | ok |
| hvdff_rh1 | N1 / S4 | A / B | cross | 0.450 | - | - | ok (N1: 2 regions exempt as terminal of cross N1-S4) |
| hvdff_rh1 | X1 / X2 | A / B | drains | 3.597 | 2 | 0.215 | ok |
| hvdff_rh1 | Y / Z | A / B | drains | 3.858 | 2 | 0.180 | ok |
| hvdff_rh1 | X1 / Z | A / B | drains | 6.635 | 2 | 0.190 | ok |
| hvdff_rh1 | X2 / N1 | B / A | drains | 3.230 | 2 | 0.185 | ok (N1: 2 regions exempt as terminal of cross N1-S4) |
| hvdff_rh1 | S1 / S4 | A / B | drains | 3.195 | 2 | 0.500 | ok |
| hvdff_rh1 | S1 / S5 | A / B | drains | 3.684 | 2 | 0.185 | ok |
| hvdff_rh1 | S1 / S6 | A / B | drains | 4.885 | 2 | 0.190 | ok |
| hvdff_rh1 | S2 / S4 | A / B | drains | 4.449 | 2 | 0.180 | ok |
| hvdff_rh1 | S2 / S5 | A / B | drains | 3.668 | 2 | 0.195 | ok |
| hvdff_rh1 | S2 / S6 | A / B | drains | 4.580 | 2 | 0.500 | ok |
| hvdff_rh1 | S3 / S4 | A / B | drains | 5.742 | 2 | 0.190 | ok |
| hvdff_rh1 | S3 / S5 | A / B | drains | 4.861 | 2 | 0.235 | ok |
| hvdff_rh1 | CKA / CKB | A / B | drains | 3.567 | 2 | 0.235 | ok |
| hvdff_rh1 | CKAN / CKBN | A / B | drains | 3.567 | 2 | 1.075 | ok |
| hvdff_rh2 | N1 / S4 | A / B | cross | 0.450 | - | - | ok (N1: 2 regions exempt as terminal of cross N1-S4) |
| hvdff_rh2 | X1 / X2 | A / B | drains | 3.267 | 2 | 0.235 | ok |
| hvdff_rh2 | Y / Z | A / B | drains | 3.555 | 2 | 0.180 | ok |
| hvdff_rh2 | X1 / Z | A / B | drains | 3.681 | 2 | 0.215 | ok |
| hvdff_rh2 | X2 / N1 | B / A | drains | 3.230 | 2 | 0.250 | ok (N1: 2 regions exempt as terminal of cross N1-S4) |
| hvdff_rh2 | S1 / S4 | A / B | drains | 2.869 | 2 | 0.180 | ok |
| hvdff_rh2 | S1 / S5 | A / B | drains | 3.126 | 2 | 0.190 | ok |
| hvdff_rh2 | S1 / S6 | A / B | drains | 4.302 | 2 | 0.190 | ok |
| hvdff_rh2 | S2 / S4 | A / B | drains | 4.554 | 2 | 0.190 | ok |
| hvdff_rh2 | S2 / S5 | A / B | drains | 3.703 | 2 | 0.190 | ok |
| hvdff_rh2 | S2 / S6 | A / B | drains | 4.581 | 2 | 0.215 | ok |
| hvdff_rh2 | S3 / S4 | A / B | drains | 5.845 | 2 | 0.180 | ok |
| hvdff_rh2 | S3 / S5 | A / B | drains | 4.912 | 2 | 0.215 | ok |
| hvdff_rh2 | CKA / CKB | A / B | drains | 3.237 | 2 | 0.235 | ok |
| hvdff_rh2 | CKAN / CKBN | A / B | drains | 3.237 | 2 | 1.040 | ok |

Command: `python3 checks/pair_spacing.py --self-test --tsv build/pairs.tsv` (klayout.db on build/gds/<cell>.gds: nets traced from the labels through Metal2, Metal1, contacts, poly and diffusion; a node's drains are all diffusion of its net; halves are the two rows of a double-height cell, left/right of a single-height one; the self-test must catch the damaged pair lists of tests/cases/pairs/). Judged: halves and drain-to-drain distance. A pair whose two nets have no diffusion in the cell (a latch's clock pins CKA/CKB, CKAN/CKBN: they only gate devices) is judged on gate poly instead: every device gated by the one net lies in the half opposite to every device gated by the other (halves of the gates, GatPoly over Activ), and the two nets' GatPoly shapes are at least the minimum apart; the same rule in the generator (src/cells/pairs.cpp). A cross line (a pass device between the halves: reports/topology.md section 6) exempts, for the halves only, the diffusion regions that are nothing but its devices' terminals; distances include them. The all-shapes figure is reported only: a node's wires reach the gates it drives in the other half.

## Post-layout figures

Written by `python3 bench/figures.py` from measurements; do not edit. Every figure below comes from that command:
the cell's extracted netlist `build/pex/<cell>.spice` (made by `python3 checks/pex.py <cell>`:
Magic with the kit's magicrc, flattened context, `ext2spice cthresh 0 rthresh 0`, `extresist`,
device junction areas and perimeters) simulated by ngspice in `build/bench/figures/<cell>/<corner>/fig.sp`;
kit figures read from the kit's Liberty by the same script.

Conditions: input edges 100 ps 10-90 % (ideal linear source), 10 fF on every output to VSS, the
input walk of `bench/func.py` (every single-input transition from every reachable state).
Delay 50 %-50 %; per arc the mean of output rise and fall. C_in = charge from the input source
in 5 ns after its edge / VDD, the largest over its edges in every state of the walk (the worst
state, as the Liberty's `capacitance`). Leakage = VDD x DC supply
current at the operating point of each distinct (input vector, model state) of the walk, mean
over them ('states': how many of them settled in the model's state / how many; each starts
at the model state by .nodeset of the outputs and of the storage nodes (cells/<family>/nodes,
at the voltages the walk's transient left them at in that state), but a bistable cell may
still settle in its other state (a state whose operating point leaves the model state is let
settle instead: a 2 us transient from the same voltages, the supply current averaged over
its last tenth; '(n settled)' counts them), and a
floating output (C-element holding) settles where its leakage balances, which may be mid-rail). Energy = VDD x charge from VDD in the 10 ns after an
output-switching edge (load included), mean of output rise and fall.

Corners (tech/corners.tsv): tt (mos_tt, 3.3 V, 27 C), ss (mos_ss, 3.0 V, 125 C), ff (mos_ff, 3.6 V, -40 C).

## Our cells

| cell | corner | arc | delay rise / fall (ps) | delay mean | C_in | leakage | states | energy / transition |
|---|---|---|---|---|---|---|---|---|
| hvinv_x1 | tt | A -> Y | 68.6 / 79.3 | 73.9 ps | A 11.7 fF | 1.59 pW | 2/2 | 83 fJ |
| hvinv_x1 | ss | A -> Y | 91.7 / 107.3 | 99.5 ps | A 11.2 fF | 103 pW | 2/2 | 68.1 fJ |
| hvinv_x1 | ff | A -> Y | 53.7 / 64.0 | 58.9 ps | A 12.2 fF | 11.1 pW | 2/2 | 104 fJ |
| hvinv_x2 | tt | A -> Y | 51.9 / 58.1 | 55 ps | A 23 fF | 3.17 pW | 2/2 | 102 fJ |
| hvinv_x2 | ss | A -> Y | 67.5 / 76.3 | 71.9 ps | A 22.1 fF | 205 pW | 2/2 | 79.7 fJ |
| hvinv_x2 | ff | A -> Y | 40.1 / 46.8 | 43.5 ps | A 24.1 fF | 22.2 pW | 2/2 | 139 fJ |
| hvinv_x4 | tt | A -> Y | 42.9 / 48.4 | 45.6 ps | A 46.1 fF | 6.33 pW | 2/2 | 155 fJ |
| hvinv_x4 | ss | A -> Y | 58.1 / 65.1 | 61.6 ps | A 44.6 fF | 409 pW | 2/2 | 116 fJ |
| hvinv_x4 | ff | A -> Y | 33.5 / 38.2 | 35.9 ps | A 48.2 fF | 44.4 pW | 2/2 | 227 fJ |
| hvbuf_x2 | tt | A -> Y | 153.2 / 152.4 | 153 ps | A 11.5 fF | 4.75 pW | 2/2 | 251 fJ |
| hvbuf_x2 | ss | A -> Y | 211.6 / 218.1 | 215 ps | A 11 fF | 308 pW | 2/2 | 202 fJ |
| hvbuf_x2 | ff | A -> Y | 120.8 / 117.9 | 119 ps | A 12 fF | 33.3 pW | 2/2 | 325 fJ |
| hvbuf_x4 | tt | A -> Y | 140.0 / 138.5 | 139 ps | A 22.6 fF | 9.5 pW | 2/2 | 445 fJ |
| hvbuf_x4 | ss | A -> Y | 191.2 / 196.3 | 194 ps | A 21.6 fF | 614 pW | 2/2 | 354 fJ |
| hvbuf_x4 | ff | A -> Y | 111.3 / 107.9 | 110 ps | A 23.8 fF | 66.7 pW | 2/2 | 582 fJ |
| hvnand2_x1 | tt | A -> Y | 76.5 / 118.6 | 97.5 ps | A 11.4 fF, B 11.9 fF | 1.58 pW | 4/4 | 97.9 fJ |
| hvnand2_x1 | tt | B -> Y | 72.3 / 115.3 | 93.8 ps | A 11.4 fF, B 11.9 fF | 1.58 pW | 4/4 | 89 fJ |
| hvnand2_x1 | ss | A -> Y | 103.8 / 177.8 | 141 ps | A 11 fF, B 11.5 fF | 103 pW | 4/4 | 81.9 fJ |
| hvnand2_x1 | ss | B -> Y | 97.5 / 170.4 | 134 ps | A 11 fF, B 11.5 fF | 103 pW | 4/4 | 74.4 fJ |
| hvnand2_x1 | ff | A -> Y | 60.6 / 87.8 | 74.2 ps | A 12 fF, B 12.5 fF | 11.1 pW | 4/4 | 120 fJ |
| hvnand2_x1 | ff | B -> Y | 56.9 / 87.3 | 72.1 ps | A 12 fF, B 12.5 fF | 11.1 pW | 4/4 | 110 fJ |
| hvnor2_x1 | tt | A -> Y | 125.8 / 107.6 | 117 ps | A 11.4 fF, B 11.9 fF | 1.66 pW | 4/4 | 122 fJ |
| hvnor2_x1 | tt | B -> Y | 107.8 / 86.1 | 96.9 ps | A 11.4 fF, B 11.9 fF | 1.66 pW | 4/4 | 93.2 fJ |
| hvnor2_x1 | ss | A -> Y | 186.4 / 147.2 | 167 ps | A 10.9 fF, B 11.4 fF | 152 pW | 4/4 | 102 fJ |
| hvnor2_x1 | ss | B -> Y | 157.8 / 117.1 | 137 ps | A 10.9 fF, B 11.4 fF | 152 pW | 4/4 | 78.6 fJ |
| hvnor2_x1 | ff | A -> Y | 91.2 / 86.5 | 88.9 ps | A 12 fF, B 12.2 fF | 11.5 pW | 4/4 | 148 fJ |
| hvnor2_x1 | ff | B -> Y | 80.4 / 69.0 | 74.7 ps | A 12 fF, B 12.2 fF | 11.5 pW | 4/4 | 112 fJ |
| hvmux2_x1 | tt | A -> Y | 287.8 / 241.4 | 265 ps | A 11.2 fF, B 11.4 fF, S 23.7 fF | 5.46 pW | 8/8 | 257 fJ |
| hvmux2_x1 | tt | B -> Y | 189.2 / 200.2 | 195 ps | A 11.2 fF, B 11.4 fF, S 23.7 fF | 5.46 pW | 8/8 | 192 fJ |
| hvmux2_x1 | tt | S -> Y | 258.2 / 247.0 | 253 ps | A 11.2 fF, B 11.4 fF, S 23.7 fF | 5.46 pW | 8/8 | 299 fJ |
| hvmux2_x1 | ss | A -> Y | 429.6 / 356.6 | 393 ps | A 10.7 fF, B 10.8 fF, S 22.8 fF | 445 pW | 8/8 | 209 fJ |
| hvmux2_x1 | ss | B -> Y | 281.8 / 292.9 | 287 ps | A 10.7 fF, B 10.8 fF, S 22.8 fF | 445 pW | 8/8 | 159 fJ |
| hvmux2_x1 | ss | S -> Y | 382.9 / 360.9 | 372 ps | A 10.7 fF, B 10.8 fF, S 22.8 fF | 445 pW | 8/8 | 241 fJ |
| hvmux2_x1 | ff | A -> Y | 214.0 / 176.7 | 195 ps | A 11.7 fF, B 11.9 fF, S 24.8 fF | 37.2 pW | 8/8 | 320 fJ |
| hvmux2_x1 | ff | B -> Y | 139.4 / 149.9 | 145 ps | A 11.7 fF, B 11.9 fF, S 24.8 fF | 37.2 pW | 8/8 | 238 fJ |
| hvmux2_x1 | ff | S -> Y | 193.1 / 184.2 | 189 ps | A 11.7 fF, B 11.9 fF, S 24.8 fF | 37.2 pW | 8/8 | 377 fJ |
| hvtinv_x1 | tt | A -> Y | 134.9 / 157.5 | 146 ps | A 11.1 fF, E 3.43 fF, EN 7.88 fF | 0.348 pW | 4/4 | 129 fJ |
| hvtinv_x1 | ss | A -> Y | 197.6 / 235.3 | 216 ps | A 10.7 fF, E 3.3 fF, EN 7.59 fF | 79.1 pW | 4/4 | 107 fJ |
| hvtinv_x1 | ff | A -> Y | 97.1 / 117.1 | 107 ps | A 11.6 fF, E 3.54 fF, EN 8.37 fF | 0.454 pW | 4/4 | 157 fJ |
| hvtg_x1 | tt | A -> Y | 43.0 / 44.5 | 43.8 ps | A 20.5 fF, C 3.16 fF, CN 6.38 fF | 0.397 pW | 4/4 | 0.656 fJ |
| hvtg_x1 | ss | A -> Y | 63.2 / 65.9 | 64.5 ps | A 20 fF, C 3.21 fF, CN 6.28 fF | 37.7 pW | 4/4 | -0.126 fJ |
| hvtg_x1 | ff | A -> Y | 29.4 / 30.6 | 30 ps | A 20.9 fF, C 3.39 fF, CN 6.69 fF | 3.96 pW | 4/4 | 0.769 fJ |
| hvcel2_x1 | tt | A -> Y | 120.3 / 106.1 | 113 ps | A 10.7 fF, B 12.2 fF | 0.656 pW | 4/6 | 100 fJ |
| hvcel2_x1 | tt | B -> Y | 123.6 / 150.5 | 137 ps | A 10.7 fF, B 12.2 fF | 0.656 pW | 4/6 | 113 fJ |
| hvcel2_x1 | ss | A -> Y | 177.0 / 158.1 | 168 ps | A 10.3 fF, B 11.6 fF | 36.2 pW | 4/6 | 84.6 fJ |
| hvcel2_x1 | ss | B -> Y | 176.7 / 216.3 | 197 ps | A 10.3 fF, B 11.6 fF | 36.2 pW | 4/6 | 91.8 fJ |
| hvcel2_x1 | ff | A -> Y | 86.1 / 77.3 | 81.7 ps | A 11.2 fF, B 12.8 fF | 3.71 pW | 2/6 | 118 fJ |
| hvcel2_x1 | ff | B -> Y | 90.2 / 114.3 | 102 ps | A 11.2 fF, B 12.8 fF | 3.71 pW | 2/6 | 136 fJ |
| hvdcb_x2 | tt | CLK -> CKA | 191.6 / 187.1 | 189 ps | CLK 24.5 fF | 6.35 pW | 2/2 | 481 fJ |
| hvdcb_x2 | tt | CLK -> CKAN | 95.2 / 110.3 | 103 ps | CLK 24.5 fF | 6.35 pW | 2/2 | 481 fJ |
| hvdcb_x2 | tt | CLK -> CKB | 191.6 / 187.1 | 189 ps | CLK 24.5 fF | 6.35 pW | 2/2 | 481 fJ |
| hvdcb_x2 | tt | CLK -> CKBN | 95.2 / 110.3 | 103 ps | CLK 24.5 fF | 6.35 pW | 2/2 | 481 fJ |
| hvdcb_x2 | ss | CLK -> CKA | 271.7 / 271.3 | 272 ps | CLK 23.5 fF | 412 pW | 2/2 | 398 fJ |
| hvdcb_x2 | ss | CLK -> CKAN | 131.8 / 150.6 | 141 ps | CLK 23.5 fF | 412 pW | 2/2 | 398 fJ |
| hvdcb_x2 | ss | CLK -> CKB | 271.7 / 271.3 | 272 ps | CLK 23.5 fF | 412 pW | 2/2 | 398 fJ |
| hvdcb_x2 | ss | CLK -> CKBN | 131.8 / 150.6 | 141 ps | CLK 23.5 fF | 412 pW | 2/2 | 398 fJ |
| hvdcb_x2 | ff | CLK -> CKA | 146.6 / 140.5 | 144 ps | CLK 25.7 fF | 44.4 pW | 2/2 | 592 fJ |
| hvdcb_x2 | ff | CLK -> CKAN | 73.9 / 88.6 | 81.3 ps | CLK 25.7 fF | 44.4 pW | 2/2 | 592 fJ |
| hvdcb_x2 | ff | CLK -> CKB | 146.6 / 140.5 | 144 ps | CLK 25.7 fF | 44.4 pW | 2/2 | 592 fJ |
| hvdcb_x2 | ff | CLK -> CKBN | 73.9 / 88.6 | 81.3 ps | CLK 25.7 fF | 44.4 pW | 2/2 | 592 fJ |
| hvdff_tg | tt | CLK -> Q | 408.6 / 414.0 | 411 ps | CLK 11.5 fF, D 24.4 fF | 11.9 pW | 10/10 | 582 fJ |
| hvdff_tg | ss | CLK -> Q | 592.4 / 612.8 | 603 ps | CLK 11 fF, D 23.7 fF | 785 pW | 10/10 | 461 fJ |
| hvdff_tg | ff | CLK -> Q | 305.8 / 304.2 | 305 ps | CLK 12 fF, D 25.3 fF | 88.5 pW | 10/10 | 735 fJ |
| hvseila_imp | tt | CKA -> Y | 573.2 / 509.8 | 542 ps | CKA 11.9 fF, CKAN 9.95 fF, CKB 15.4 fF, CKBN 12.3 fF, D 29.9 fF | 6.31 pW | 6/6 | 917 fJ |
| hvseila_imp | tt | D -> Y | 632.6 / 541.5 | 587 ps | CKA 11.9 fF, CKAN 9.95 fF, CKB 15.4 fF, CKBN 12.3 fF, D 29.9 fF | 6.31 pW | 6/6 | 973 fJ |
| hvseila_imp | ss | CKA -> Y | 867.0 / 778.5 | 823 ps | CKA 11.5 fF, CKAN 9.57 fF, CKB 14.9 fF, CKBN 11.9 fF, D 29 fF | 550 pW | 6/6 | 744 fJ |
| hvseila_imp | ss | D -> Y | 957.1 / 827.9 | 892 ps | CKA 11.5 fF, CKAN 9.57 fF, CKB 14.9 fF, CKBN 11.9 fF, D 29 fF | 550 pW | 6/6 | 789 fJ |
| hvseila_imp | ff | CKA -> Y | 411.0 / 367.1 | 389 ps | CKA 12.5 fF, CKAN 10.4 fF, CKB 16 fF, CKBN 12.9 fF, D 30.9 fF | 47.7 pW | 6/6 | 1.12e+03 fJ |
| hvseila_imp | ff | D -> Y | 456.2 / 387.4 | 422 ps | CKA 12.5 fF, CKAN 10.4 fF, CKB 16 fF, CKBN 12.9 fF, D 30.9 fF | 47.7 pW | 6/6 | 1.19e+03 fJ |
| hvseila_ref | tt | CKA -> Y | 613.1 / 533.2 | 573 ps | CKA 11.9 fF, CKAN 9.96 fF, CKB 15.4 fF, CKBN 12.4 fF, D 29.9 fF | 6.31 pW | 6/6 | 921 fJ |
| hvseila_ref | tt | D -> Y | 672.8 / 561.8 | 617 ps | CKA 11.9 fF, CKAN 9.96 fF, CKB 15.4 fF, CKBN 12.4 fF, D 29.9 fF | 6.31 pW | 6/6 | 977 fJ |
| hvseila_ref | ss | CKA -> Y | 926.6 / 814.5 | 871 ps | CKA 11.5 fF, CKAN 9.57 fF, CKB 14.9 fF, CKBN 11.9 fF, D 29.4 fF | 550 pW | 6/6 | 747 fJ |
| hvseila_ref | ss | D -> Y | 1017.4 / 858.5 | 938 ps | CKA 11.5 fF, CKAN 9.57 fF, CKB 14.9 fF, CKBN 11.9 fF, D 29.4 fF | 550 pW | 6/6 | 791 fJ |
| hvseila_ref | ff | CKA -> Y | 439.2 / 385.3 | 412 ps | CKA 12.5 fF, CKAN 10.4 fF, CKB 16 fF, CKBN 12.9 fF, D 30.9 fF | 47.7 pW | 6/6 | 1.13e+03 fJ |
| hvseila_ref | ff | D -> Y | 483.9 / 403.1 | 444 ps | CKA 12.5 fF, CKAN 10.4 fF, CKB 16 fF, CKBN 12.9 fF, D 30.9 fF | 47.7 pW | 6/6 | 1.2e+03 fJ |
| hvpplat | tt | CKA -> Q | 250.9 / 291.8 | 271 ps | CKA 8.83 fF, CKAN 13.7 fF, CKB 11.4 fF, CKBN 12.7 fF, D 28.1 fF | 4.67e+05 pW | 8/8 | 679 fJ |
| hvpplat | tt | D -> Q | 328.7 / 324.6 | 327 ps | CKA 8.83 fF, CKAN 13.7 fF, CKB 11.4 fF, CKBN 12.7 fF, D 28.1 fF | 4.67e+05 pW | 8/8 | 718 fJ |
| hvpplat | ss | CKA -> Q | 372.1 / 438.2 | 405 ps | CKA 8.51 fF, CKAN 13.3 fF, CKB 11.1 fF, CKBN 12.1 fF, D 27.2 fF | 2.28e+06 pW | 8/8 | 523 fJ |
| hvpplat | ss | D -> Q | 488.3 / 489.6 | 489 ps | CKA 8.51 fF, CKAN 13.3 fF, CKB 11.1 fF, CKBN 12.1 fF, D 27.2 fF | 2.28e+06 pW | 8/8 | 555 fJ |
| hvpplat | ff | CKA -> Q | 186.4 / 211.0 | 199 ps | CKA 9.15 fF, CKAN 14.3 fF, CKB 11.7 fF, CKBN 13.2 fF, D 29.1 fF | 44.7 pW | 8/8 | 856 fJ |
| hvpplat | ff | D -> Q | 244.3 / 233.3 | 239 ps | CKA 9.15 fF, CKAN 14.3 fF, CKB 11.7 fF, CKBN 13.2 fF, D 29.1 fF | 44.7 pW | 8/8 | 898 fJ |
| hvdff_rh1 | tt | CLK -> Q | 755.0 / 644.4 | 700 ps | CLK 29.1 fF, D 28.6 fF | 3.71e+05 pW | 10/10 | 1.54e+03 fJ |
| hvdff_rh1 | ss | CLK -> Q | 1109.2 / 958.7 | 1.03e+03 ps | CLK 27.8 fF, D 27.6 fF | 1.83e+06 pW | 10/10 | 1.21e+03 fJ |
| hvdff_rh1 | ff | CLK -> Q | 560.7 / 472.9 | 517 ps | CLK 30.1 fF, D 29.9 fF | 137 pW | 10/10 (1 settled) | 1.94e+03 fJ |
| hvdff_rh2 | tt | CLK -> Q | 610.2 / 602.8 | 606 ps | CLK 28.6 fF, D 27.1 fF | 5.46e+06 pW | 10/10 (2 settled) | 1.48e+03 fJ |
| hvdff_rh2 | ss | CLK -> Q | 899.7 / 901.1 | 900 ps | CLK 27.5 fF, D 26.1 fF | 1.83e+06 pW | 10/10 | 1.21e+03 fJ |
| hvdff_rh2 | ff | CLK -> Q | 447.7 / 439.9 | 444 ps | CLK 29.8 fF, D 28.1 fF | 141 pW | 10/10 (1 settled) | 1.93e+03 fJ |

## Beside the kit's 1.2 V cells

Kit columns: Liberty `libs.ref/sg13g2_stdcell/lib/<lib>`, tables interpolated (bilinear) at
75 ps input transition (20-80 %) and 10 fF; leakage = `cell_leakage_power`; C_in = pin `capacitance`. Ratio = ours / kit.

| ours | kit | corner / kit lib | delay ours | delay kit | ratio | C_in ours | C_in kit | ratio | leakage ours | leakage kit | ratio | energy ours | energy kit | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hvinv_x1 A->Y | sg13g2_inv_1 A->Y | tt / sg13g2_stdcell_typ_1p20V_25C | 73.9 ps | 64.9 ps | 1.14 | 11.7 fF | 2.87 fF | 4.07 | 1.59 pW | 63 pW | 0.0252 | 83 fJ | 8.81 fJ | 9.41 |
| hvinv_x1 A->Y | sg13g2_inv_1 A->Y | ss / sg13g2_stdcell_slow_1p08V_125C | 99.5 ps | 90.5 ps | 1.10 | 11.2 fF | 2.7 fF | 4.13 | 103 pW | 307 pW | 0.336 | 68.1 fJ | 7.18 fJ | 9.49 |
| hvinv_x1 A->Y | sg13g2_inv_1 A->Y | ff / sg13g2_stdcell_fast_1p32V_m40C | 58.9 ps | 47.1 ps | 1.25 | 12.2 fF | 3.06 fF | 4.01 | 11.1 pW | 118 pW | 0.0938 | 104 fJ | 10.8 fJ | 9.62 |
| hvinv_x4 A->Y | sg13g2_inv_4 A->Y | tt / sg13g2_stdcell_typ_1p20V_25C | 45.6 ps | 35.4 ps | 1.29 | 46.1 fF | 11.2 fF | 4.11 | 6.33 pW | 252 pW | 0.0251 | 155 fJ | 12.3 fJ | 12.59 |
| hvinv_x4 A->Y | sg13g2_inv_4 A->Y | ss / sg13g2_stdcell_slow_1p08V_125C | 61.6 ps | 49.4 ps | 1.25 | 44.6 fF | 10.6 fF | 4.22 | 409 pW | 1.23e+03 pW | 0.334 | 116 fJ | 9.86 fJ | 11.72 |
| hvinv_x4 A->Y | sg13g2_inv_4 A->Y | ff / sg13g2_stdcell_fast_1p32V_m40C | 35.9 ps | 24.9 ps | 1.44 | 48.2 fF | 12 fF | 4.02 | 44.4 pW | 474 pW | 0.0938 | 227 fJ | 16.2 fJ | 13.98 |
| hvinv_x2 A->Y | sg13g2_inv_2 A->Y | tt / sg13g2_stdcell_typ_1p20V_25C | 55 ps | 45.2 ps | 1.22 | 23 fF | 5.67 fF | 4.05 | 3.17 pW | 126 pW | 0.0251 | 102 fJ | 9.86 fJ | 10.34 |
| hvinv_x2 A->Y | sg13g2_inv_2 A->Y | ss / sg13g2_stdcell_slow_1p08V_125C | 71.9 ps | 62.9 ps | 1.14 | 22.1 fF | 5.34 fF | 4.13 | 205 pW | 613 pW | 0.334 | 79.7 fJ | 7.96 fJ | 10.01 |
| hvinv_x2 A->Y | sg13g2_inv_2 A->Y | ff / sg13g2_stdcell_fast_1p32V_m40C | 43.5 ps | 32.4 ps | 1.34 | 24.1 fF | 6.06 fF | 3.98 | 22.2 pW | 237 pW | 0.0938 | 139 fJ | 12.5 fJ | 11.12 |
| hvbuf_x2 A->Y | sg13g2_buf_2 A->X | tt / sg13g2_stdcell_typ_1p20V_25C | 153 ps | 98.3 ps | 1.55 | 11.5 fF | 2.62 fF | 4.37 | 4.75 pW | 182 pW | 0.0262 | 251 fJ | 16.8 fJ | 15.00 |
| hvbuf_x2 A->Y | sg13g2_buf_2 A->X | ss / sg13g2_stdcell_slow_1p08V_125C | 215 ps | 139 ps | 1.55 | 11 fF | 2.45 fF | 4.50 | 308 pW | 882 pW | 0.349 | 202 fJ | 13.4 fJ | 15.06 |
| hvbuf_x2 A->Y | sg13g2_buf_2 A->X | ff / sg13g2_stdcell_fast_1p32V_m40C | 119 ps | 70.9 ps | 1.68 | 12 fF | 2.82 fF | 4.26 | 33.3 pW | 339 pW | 0.0983 | 325 fJ | 20.9 fJ | 15.53 |
| hvbuf_x4 A->Y | sg13g2_buf_4 A->X | tt / sg13g2_stdcell_typ_1p20V_25C | 139 ps | 102 ps | 1.36 | 22.6 fF | 3.7 fF | 6.12 | 9.5 pW | 337 pW | 0.0282 | 445 fJ | 25.1 fJ | 17.72 |
| hvbuf_x4 A->Y | sg13g2_buf_4 A->X | ss / sg13g2_stdcell_slow_1p08V_125C | 194 ps | 143 ps | 1.36 | 21.6 fF | 3.46 fF | 6.24 | 614 pW | 1.65e+03 pW | 0.371 | 354 fJ | 19.9 fJ | 17.80 |
| hvbuf_x4 A->Y | sg13g2_buf_4 A->X | ff / sg13g2_stdcell_fast_1p32V_m40C | 110 ps | 74.7 ps | 1.47 | 23.8 fF | 3.99 fF | 5.95 | 66.7 pW | 620 pW | 0.107 | 582 fJ | 32.1 fJ | 18.14 |
| hvnand2_x1 A->Y | sg13g2_nand2_1 A->Y | tt / sg13g2_stdcell_typ_1p20V_25C | 97.5 ps | 79.9 ps | 1.22 | 11.4 fF | 2.89 fF | 3.94 | 1.58 pW | 81.2 pW | 0.0194 | 97.9 fJ | 9.25 fJ | 10.59 |
| hvnand2_x1 A->Y | sg13g2_nand2_1 A->Y | ss / sg13g2_stdcell_slow_1p08V_125C | 141 ps | 114 ps | 1.23 | 11 fF | 2.72 fF | 4.03 | 103 pW | 316 pW | 0.326 | 81.9 fJ | 7.53 fJ | 10.87 |
| hvnand2_x1 A->Y | sg13g2_nand2_1 A->Y | ff / sg13g2_stdcell_fast_1p32V_m40C | 74.2 ps | 58.2 ps | 1.28 | 12 fF | 3.07 fF | 3.90 | 11.1 pW | 185 pW | 0.0602 | 120 fJ | 11.3 fJ | 10.64 |
| hvnor2_x1 A->Y | sg13g2_nor2_1 A->Y | tt / sg13g2_stdcell_typ_1p20V_25C | 117 ps | 92.3 ps | 1.26 | 11.4 fF | 3.04 fF | 3.74 | 1.66 pW | 82.9 pW | 0.0201 | 122 fJ | 10.3 fJ | 11.88 |
| hvnor2_x1 A->Y | sg13g2_nor2_1 A->Y | ss / sg13g2_stdcell_slow_1p08V_125C | 167 ps | 133 ps | 1.26 | 10.9 fF | 2.84 fF | 3.84 | 152 pW | 409 pW | 0.373 | 102 fJ | 8.35 fJ | 12.24 |
| hvnor2_x1 A->Y | sg13g2_nor2_1 A->Y | ff / sg13g2_stdcell_fast_1p32V_m40C | 88.9 ps | 64.5 ps | 1.38 | 12 fF | 3.27 fF | 3.67 | 11.5 pW | 198 pW | 0.0582 | 148 fJ | 12.6 fJ | 11.77 |
| hvmux2_x1 A->Y | sg13g2_mux2_1 A0->X | tt / sg13g2_stdcell_typ_1p20V_25C | 265 ps | 141 ps | 1.88 | 11.2 fF | 2.78 fF | 4.03 | 5.46 pW | 246 pW | 0.0222 | 257 fJ | 15.9 fJ | 16.18 |
| hvmux2_x1 A->Y | sg13g2_mux2_1 A0->X | ss / sg13g2_stdcell_slow_1p08V_125C | 393 ps | 207 ps | 1.90 | 10.7 fF | 2.59 fF | 4.13 | 445 pW | 1.06e+03 pW | 0.421 | 209 fJ | 12.4 fJ | 16.84 |
| hvmux2_x1 A->Y | sg13g2_mux2_1 A0->X | ff / sg13g2_stdcell_fast_1p32V_m40C | 195 ps | 97 ps | 2.01 | 11.7 fF | 2.99 fF | 3.92 | 37.2 pW | 559 pW | 0.0665 | 320 fJ | 19.7 fJ | 16.27 |
| hvtinv_x1 A->Y | sg13g2_einvn_2 A->Z | tt / sg13g2_stdcell_typ_1p20V_25C | 146 ps | 48 ps | 3.05 | 11.1 fF | 4.08 fF | 2.73 | 0.348 pW | 240 pW | 0.00145 | 129 fJ | 9.83 fJ | 13.10 |
| hvtinv_x1 A->Y | sg13g2_einvn_2 A->Z | ss / sg13g2_stdcell_slow_1p08V_125C | 216 ps | 69.7 ps | 3.11 | 10.7 fF | 4.01 fF | 2.65 | 79.1 pW | 698 pW | 0.113 | 107 fJ | 7.95 fJ | 13.44 |
| hvtinv_x1 A->Y | sg13g2_einvn_2 A->Z | ff / sg13g2_stdcell_fast_1p32V_m40C | 107 ps | 33.5 ps | 3.20 | 11.6 fF | 4.27 fF | 2.72 | 0.454 pW | 660 pW | 0.000688 | 157 fJ | 12.4 fJ | 12.70 |

## Cells without logic

Same command, same extracted netlists, the DC tests of `bench/func.py`: tie cells with 1 MOhm
to the opposite rail and 10 fF on the output (operating point after 100 ns); decaps: C between
VDD and VSS from an AC run at 1 MHz (C = -Im I(Vdd) / 2 pi f) and DC leakage, beside the same
measurement on the cell's schematic.

| cell | kind | corner | measured |
|---|---|---|---|
| hvtiehi | tie | tt | HI = 3.2917 V (8.26 mV from the rail, 1 MOhm load) |
| hvtiehi | tie | ss | HI = 2.9878 V (12.22 mV from the rail, 1 MOhm load) |
| hvtiehi | tie | ff | HI = 3.5940 V (6.00 mV from the rail, 1 MOhm load) |
| hvtielo | tie | tt | LO = 0.0050 V (4.96 mV from the rail, 1 MOhm load) |
| hvtielo | tie | ss | LO = 0.0070 V (7.00 mV from the rail, 1 MOhm load) |
| hvtielo | tie | ff | LO = 0.0039 V (3.86 mV from the rail, 1 MOhm load) |
| hvdecap_8 | decap | tt | C = 37.00 fF (schematic 32.49 fF), leakage 0.000 pW at 3.3 V |
| hvdecap_8 | decap | ss | C = 35.80 fF (schematic 31.30 fF), leakage 0.000 pW at 3.0 V |
| hvdecap_8 | decap | ff | C = 38.24 fF (schematic 33.72 fF), leakage 0.000 pW at 3.6 V |
| hvdecap_16 | decap | tt | C = 83.73 fF (schematic 74.26 fF), leakage 0.000 pW at 3.3 V |
| hvdecap_16 | decap | ss | C = 80.83 fF (schematic 71.38 fF), leakage 0.000 pW at 3.0 V |
| hvdecap_16 | decap | ff | C = 86.69 fF (schematic 77.20 fF), leakage 0.000 pW at 3.6 V |

Notes:

- hvtinv_x1 / hvtg_x1: only the data arc (A -> Y, enabled) is a 0 <-> 1 output change; enable
  edges move the output between driven and Z and are not delays. sg13g2_einvn_2 is drive 2,
  hvtinv_x1 drive 1.
- hvtg_x1 draws (almost) nothing from VDD: its switching energy comes from the source driving A,
  so its energy column is near zero; its delay is that of an ideal source through the gate.
- hvdcb_x2: one CLK edge switches all four outputs (4 x 10 fF); the energy is per CLK edge and
  is the same figure on each of its arcs.
- Leakage of thick-oxide cells is small (pA at tt). It is measured on the DC netlist of the
  extraction (wire R merged, C left out; bench/char/sim.py dc_netlist), where round-off stays
  below 0.001 pW; on the R-C netlist it was a few tenths of a pW.
- Energies include the 10 fF load's share 0.5 C V^2 per transition: tt 54.4 fJ, ss 45.0 fJ, ff 64.8 fJ; the kit's figures include it at their own supply (sg13g2_stdcell_fast_1p32V_m40C 8.7 fJ, sg13g2_stdcell_slow_1p08V_125C 5.8 fJ, sg13g2_stdcell_typ_1p20V_25C 7.2 fJ).

## Flip-flops: the paper's Table 3

Written by `python3 bench/table3.py --corner tt --freq-mhz 50`; do not edit. Corner tt (mos_tt, 3.3 V, 27 C), clock 50 MHz, 10 % activity (D changes once every 10 clock edges), 100 ps edges, 10 fF on Q, extracted netlists.

| cell | area (um2) | delay (ps) | power (uW) | ADP | area / delay / power / ADP vs hvdff_tg | paper (65 nm) |
|---|---|---|---|---|---|---|
| hvdff_tg | 78.62 | 402.1 | 26.88 | 8.5e+05 | 1.000 / 1.000 / 1.000 / 1.000 | 1.000 / 1.000 / 1.000 / 1.000 |
| hvdff_rh1 | 217.73 | 700.0 | 107.47 | 1.64e+07 | 2.769 / 1.741 / 3.998 / 19.273 | 2.000 / 1.639 / 1.628 / 5.334 |
| hvdff_rh2 | 211.68 | 597.9 | 110.17 | 1.39e+07 | 2.692 / 1.487 / 4.098 / 16.406 | 2.053 / 1.736 / 1.701 / 6.063 |
| sg13g2_dfrbp_1 (kit, 1.2 V, schematic) | 52.62 | 205.0 | 1.06 | 1.14e+04 | - | - |

ADP in um2 x ps x uW. The kit cell's area is its SIZE in the kit's LEF (13.92 x 3.78 um); it has a reset and a QN output, ours do not. Counting: hvdff_rh1/rh2 hold their two internal clock buffer chains inside the cell area; hvdff_tg holds its two clock inverters; no external clock buffering is counted for any cell.
