# Slices

Written by `python3 checks/slice_report.py` from the files that `make slice` and `make check` leave in build/, into build/reports/slice.md (`make reports` copies it here). Every figure names the command that made it.

## hvslice_cfg2

Netlist `slices/hvslice_cfg2/hvslice_cfg2.spice` (hand-written, the LVS reference), model `slices/hvslice_cfg2/hvslice_cfg2.v`, pairs `slices/hvslice_cfg2/pairs`, floorplan `slices/hvslice_cfg2/floorplan` (rows, channels, columns, ports, the tap policy: read it there).

Figures from `make slice` (`build/cmake/tuffgen --out build --slice hvslice_cfg2`, `build/slice/hvslice_cfg2.tsv`):

| figure | value |
|---|---|
| size | 80 x 25.2 um (width = the kit's IO pad width, read from its sg13g2_io LEF) |
| area | 2016 um2 |
| rows | 4 of 6.30 um |
| cells | 5 instances (453.6 um2), 6 taps, 33 fill and edge pieces |
| utilisation | 22.5 % (instances' area / slice area) |
| edge strip | 0.32 um (the pad width less whole sites) |
| router | 12 nets, grid 401x354, 2 rounds, 24 A* searches, 251374 expansions |

Tiler's choices (`slices/hvslice_cfg2/floorplan`): 4 rows; rows 0, 3 are routing channels (the rails only, no device and no well: their Metal1 tracks carry the router's horizontal runs), rows 1, 2 the cells' double-height band. Columns left to right: Xb0, Xso over Xcb, Xm1, Xs1, 4 fill sites between two columns (room for the router's Metal2). Taps: an hvtap on every cell row at the left edge, again wherever the next column would take the run from the last tap past the row's tap spacing (`tech/row.cfg`), and in the trailing fill so that the next slice's first tap, at the right edge, is within the spacing too. Fill: hvfill, widest first, in every site of the cell rows left; the part of the pad width that is no whole site (0.32 um) is an edge strip of the fill's rails and wells. Rails and wells reach both edges. Ports: CLK left (track 1), SI left (track 3), SO right (track 3), Q0 bottom (track 30), Q1 bottom (track 120). The router uses Metal1, Via1 and Metal2 only (no layer above Metal2), every width, space, enclosure and pitch read from the kit's files.

Placement (`build/slice/hvslice_cfg2.tsv`): Xb0 (hvdff_rh2) at x 2.88 um, row 1, Xcb (hvdcb_x2) at x 21.6 um, row 1, Xso (hvbuf_x2) at x 21.6 um, row 2, Xm1 (hvseila_imp) at x 30.72 um, row 1, Xs1 (hvpplat) at x 40.32 um, row 1; tap columns at x 0, 27.84, 64.8 um.

Router time benchmark (`make slice-bench`: `tuffgen --slice hvslice_cfg2` run 7 times, the router's own clock): median 1657 ms, min 1647, max 1684 ms.

Pair distances, measured on `build/slice/hvslice_cfg2.gds` by klayout.db (every shape of the two nets: diffusion, GatPoly, Cont, Metal1, Via1, Metal2, inside the cells and routed, across layers, in the plane): `python3 checks/pair_spacing.py --slice hvslice_cfg2 --tsv build/slice/hvslice_cfg2/pairs.tsv`

| pair | minimum | measured | closest | verdict |
|---|---|---|---|---|
| CKA / CKB | 2 um | 2.141 um | GatPoly/GatPoly at (35.975, 12.490) | ok |
| CKAN / CKBN | 2 um | 2.000 um | Metal2/diff at (23.730, 7.195) | ok |

The planted fault: the same slice routed without the pair constraint by a copy of the generator's source with `tests/slice/nopair.patch` applied, built apart (`tests/slice/build_nopair.sh hvslice_cfg2 build`), measured the same way (`python3 checks/pair_spacing.py --slice hvslice_cfg2 --gds build/slice/hvslice_cfg2_nopair.gds`): CKA/CKB 1.450 um (below 2); CKAN/CKBN 0.850 um (below 2).

Plot: `build/slice/hvslice_cfg2_pairs.png` (`python3 checks/slice_report.py`), the pair nets as the check traces them; layout picture `build/slice/hvslice_cfg2.png` (`make slice`).

Sign-off (`make check`; each line is the check's own verdict):

| check | command | verdict |
|---|---|---|
| the kit's DRC (run_drc.py --no_density, full deck) on the slice | `make build/check/slice/drc/hvslice_cfg2.ok` | drc hvslice_cfg2: clean |
| the kit's DRC on two slices abutted | `make build/check/slice/drc/hvslice_cfg2_abut.ok` | drc hvslice_cfg2_abut: clean |
| the kit's KLayout LVS against the hand-written netlist, its ports in the model's order | `make build/check/slice/lvs/hvslice_cfg2.ok` | lvs hvslice_cfg2: match, self-test caught both damaged netlists (build/slice/hvslice_cfg2/lvs) |
| Magic extraction (R and C), netgen against the netlist, its ports in the model's order | `make build/check/slice/pex/hvslice_cfg2.ok` | pex hvslice_cfg2: unique match, no property errors, R and C extracted (134 devices, 424 R, 418 C) |
| the shift test on the extraction, tt | `make build/check/slice/sim/hvslice_cfg2_tt.ok` | sim hvslice_cfg2: pass: tt pass (extracted R-C netlist; 16 bits, 48 steps of 10 ns, 24 output changes match the model; slowest SO 0.96 ns after its edge (step 40)) |
| the shift test on the extraction, ss | `make build/check/slice/sim/hvslice_cfg2_ss.ok` | sim hvslice_cfg2: pass: ss pass (extracted R-C netlist; 16 bits, 48 steps of 10 ns, 24 output changes match the model; slowest SO 1.38 ns after its edge (step 40)) |
| the shift test on the extraction, ff | `make build/check/slice/sim/hvslice_cfg2_ff.ok` | sim hvslice_cfg2: pass: ff pass (extracted R-C netlist; 16 bits, 48 steps of 10 ns, 24 output changes match the model; slowest SO 0.72 ns after its edge (step 40)) |
| the shift test fails on damaged netlists | `make build/check/slice/faults/hvslice_cfg2.ok` | slice faults hvslice_cfg2: pass (3/3 cases behave, corner tt) |
| pair distances on the GDS; the planted faults fail | `make build/check/slice/pairs/hvslice_cfg2.ok` | pairs hvslice_cfg2: pass (2 pairs, every shape of the two nets, least margin 0.000 um); self-test pass (7/7 synthetic cases exact, _nopair caught, 2/2 pairs raised by one grid step (0.005 um) caught) |
| XOR against every kit cell | `make build/check/slice/xor/hvslice_cfg2.ok` | xor: distinct (every cell of 1 file(s) against all 130 kit cells); self-test caught a planted subcell copy |
| the slice as wide as the kit's IO pads (their LEF), the abutted pair one pad apart | `make build/check/slice/width/hvslice_cfg2.ok` | width pass: hvslice_cfg2: 80.000 um wide = the width of the kit's 15 IO pad cells (sg13g2_io.lef), the abutted pair one pad width apart; self-test pass |
