# tuffslice test block

The summary and table are written by `make block` (flow/signoff.py) from the run they report; the notes below the marker are hand-written and kept.

`flow/block/tuff_slice.v` (the configuration-register slice of a 3.3 V pad: four scan-chained hvdff_tg bits on the dual clock buffer, pad controls, tie cells, a three-state readback bus, a C-element vote, decaps) through OpenROAD-flow-scripts on a run-time copy of the kit's ihp-sg13g2 platform with our LEF, Liberty and GDS only (flow/platform/overrides.mk: our 6.30 um rows, hvtap every row, hvfill fill, a 3.3 V grid on our Metal1 rails).

| figure | value | command |
|---|---|---|
| views read | `lib/` (tuffslice_hv.lef, tuffslice_hv_<corner>.lib) | `make block TUFF_VIEWS=...` (default lib/) |
| die | 70.08 x 75.60 um | `DIEAREA` of `6_final.def` |
| instances | 196 (26 masters) | `flow/check_cells.py placed 6_final.def` |
| cell check (every shipped cell, rails on rows, taps) | ok | same |
| cell area: logic / decap / tap / fill | 1364 / 73 / 121 / 2192 um2 | LEF SIZE x count of `6_final.def`, kinds from cells/cells.list |
| utilisation (all but fill, of 3750 um2 core) | 41.5 % | same; ORFS `report_design_area` (no decap, no fill): 1485 um2, 40 % |
| DRC (kit run_drc.py, full deck, --no_density) | clean | `checks/drc.py 6_final.gds` |
| LVS (kit run_lvs.py, deep) | match | against `6_final.cdl` + `6_final.def` flattened with our schematics (196 instances, 418 devices) |
| tt: worst setup / hold slack | 8.857 / 0.461 ns (clock 20.0 ns) | openroad STA, `tuffslice_hv_tt.lib`, `6_final.spef`; `build/flow/sta_tt.log` |
| ss: worst setup / hold slack | 8.256 / 0.713 ns (clock 20.0 ns) | openroad STA, `tuffslice_hv_ss.lib`, `6_final.spef`; `build/flow/sta_ss.log` |
| ff: worst setup / hold slack | 9.188 / 0.320 ns (clock 20.0 ns) | openroad STA, `tuffslice_hv_ff.lib`, `6_final.spef`; `build/flow/sta_ff.log` |
| tt: total power | 906.0 uW | `report_power`, input activity 0.1 |
| ss: total power | 728.0 uW | `report_power`, input activity 0.1 |
| ff: total power | 1130.0 uW | `report_power`, input activity 0.1 |

Instances per cell: hvbuf_x2 15, hvbuf_x4 1, hvcel2_x1 1, hvdcb_x2 1, hvdecap_16 1, hvdecap_8 1, hvdff_rh1 1, hvdff_rh2 1, hvdff_tg 2, hvfill_1 17, hvfill_2 30, hvfill_4 22, hvfill_8 70, hvinv_x1 1, hvinv_x2 1, hvinv_x4 2, hvmux2_x1 1, hvnand2_x1 1, hvnor2_x1 1, hvpplat 1, hvseila_imp 1, hvtap 20, hvtg_x1 1, hvtiehi 1, hvtielo 1, hvtinv_x1 1.

Picture: `build/flow/tuff_slice.png` (not committed).

<!-- notes: kept by signoff.py -->
## Notes (hand-written; each figure names the run that gave it)

### How the block is built (flow/)

- The Verilog is the netlist: ORFS takes it as it is (`SYNTH_NETLIST_FILES`), because the
  readback bus `rb` has two three-state drivers (hvtinv_x1, hvtg_x1), which Yosys's
  `check -assert` refuses ("multiple conflicting drivers for tuff_slice.\rb").
- `flow/platform/keep.tcl` marks every instance `dont_touch` before floorplanning, so the
  resizer can buffer nets (it added `input1` on sdi) but cannot remove, resize or swap a
  cell the test needs. Cells with a clock on an input (the four hvdff_tg, hvdcb_x2) stay
  free: clock tree synthesis stopped with `ODB-0370 Attempt to disconnect term CLK of
  dont_touch instance` otherwise. `global_connect` skips `dont_touch` instances
  (`ODB-0383`), so the supplies are connected first (`supply.tcl`).
- Rows: our site hvsite 0.48 x 6.30 um; routing tracks from the kit's tech LEF
  (`make_tracks.tcl`: Metal1 0.42 um, Metal2 0.48 um); the platform's own make_tracks.tcl
  has Metal1 0.48 / Metal2 0.42, the 1.2 V cells' grid. Both routed DRC-clean once the
  pin-access fix below was in; the tech LEF's grid is the one our row is drawn on.
- Taps (`tapcell.tcl`): hvtap spread evenly in every row, at most `tap_spacing_um` = 36 um of
  other cells between two taps and at most 18 um at a row end (reports/row.md). OpenROAD's
  `tapcell -distance 18` places a checkerboard: in a scratch run (same block) its
  FS rows had their first tap 35.52 um from the row start and 23.04 um before the row end,
  which is not our rule; `flow/check_cells.py placed` reports such a row.
- Power grid (`pdn.tcl`): Metal1 follow-pins of `rail_width_um` on our rails, Metal4
  stripes, Metal5 straps with the VDD/VSS pins (the labels the kit's LVS needs as ports;
  its strict port mode fails without them).
- The Metal4 stripes stand over the hvtap columns only (VSS, VDD, ... in turn), as wide as
  the tap less the Metal2/Metal3 spacing on both sides. Found when hvmux2_x1 went into the
  block (2026-12-16): with the stripes on a free pitch (1.0 um, 25.2 um, offset 6.0), the
  new placement put two Metal2 crossings of a double-height cell's middle rail under a
  stripe, and the Via1-Via2-Via3 stack that pdngen drops on each rail crossing (before
  placement, so blind to the cells) shorted them to VDD: hvdff_rh1's CLK (and the clock
  tree leaf that drives it) and hvseila_imp's X2. The kit's DRC was clean, the router
  reported no violation; the kit's LVS failed (`make block`, layout nets of those devices
  on VDD). A tap has no metal but its rails, so a stack there shorts nothing. For a chip
  team: connect our rails upward only over hvtap cells; a grid with stacks anywhere on the
  rails can short any double-height cell.
- Fill: hvfill_1/2/4/8 only. Decaps as filler, measured: `make -C flow W=<scratch>/blk_fillexp
  FILL_CELLS="hvdecap_16 hvdecap_8 hvfill_8 hvfill_4 hvfill_2 hvfill_1"` put 36 hvdecap_16
  and 27 hvdecap_8 into the routed block and `checks/drc.py` found 5 x M2.b: filler goes
  in after detailed routing, and our decaps hold Metal2 (LEF OBS) that the router never saw.
  The two decaps of the design are placed before routing and are clean.
- OpenROAD threads: 2 (`FLOW_THREADS`). With 8 on this shared 8-core machine (load 15-30)
  global placement of these 20 cells took 137 s + 182 s (spinning threads); with 2, 1 s.

### Double-height cells (hvdff_tg)

hvdff_tg is VSS-VDD-VSS (12.60 um; the LEF had `SYMMETRY X Y`). Rows alternate N (VSS below) and
FS (VDD below), so a two-row cell fits only with its lower edge on an N row. OpenROAD 26Q2's
detailed placer does not check that: in the first run it put u_cfg2 on an FS row (y =
37.8 um), mirrored MX like the row, which lays its VSS rails on VDD rails; its own checks
(DPL-0313..0315) and `check_placement` reported nothing. Measured on a one-flop design
(`detailed_placement` from each of rows 0-6): with `SYMMETRY X Y` the flop lands on rows
1, 3, 5 as MX and on 2, 4, 6 as R0; with `SYMMETRY Y` only on rows 0, 2, 4, 6, as R0. The
placer takes the row's orientation, allowed by X symmetry, as if mirroring moved the rails;
for an even number of rows it does not. Fix (src/views/lef.cpp, branch `lef`): the writer
derives SYMMETRY from the cell's own rails: X Y when the full-width Metal1 rails on its
bottom and top edges are different supplies, Y when they are the same (it also stops when
that disagrees with the cell's row count). Only hvdff_tg changed (`SYMMETRY Y`); the run
above placed its four instances all as N on rows with VSS below (`check_cells.py placed`
ok). Guards in the flow: `check_cells.py lef` stops before the run on a LEF with X
symmetry on an even-row cell (it passes on lib/ now); `check_cells.py placed` checks every
rail of every placed cell against the row edges; the LVS would find the short.
A double-height SITE was not taken: a plain 0.48 x 12.60 site says nothing about which rail
is at its bottom, so it only moves the question to the rows the floorplan makes for it
(ORFS `ADDITIONAL_SITES`, overlapping the single rows); stating the parity would need a LEF
5.8 hybrid site (ROWPATTERN) and OpenROAD's hybrid-row placement, more machinery in the flow
than the one word of SYMMETRY that the cell itself justifies. Not measured.

### Pin access (hvdff_tg D)

The detailed router stopped with `DRT-0073 No access point for u_cfg0/D (hvdff_tg)` (with
either track grid). D's two Metal1 pads are each covered by a Via1 to D's own Metal2 strap
(2.445-2.645 x 0.875-2.975 um), and the LEF lists the strap and both vias as OBS, so the only
Via1 landing on each pad is taken and the strap is a blockage. Tried on the placed block
(`pin_access`): strap in PIN D, vias in OBS: fails; strap and vias in PIN D: fails; strap
in PIN D and the two vias not in the LEF: every pin reached, and the block routes DRC-clean
and LVS-matched. Fix (src/views/lef.cpp, branch `lef`), applied to every cell: all metal of
a pin's own net is PORT shapes of its PIN (Metal1, Via1, Metal2); OBS holds only other
nets' metal (in hvinv_x4 Y, hvbuf_x2 Y, hvdcb_x2 CLK/CKA/CKBN and hvdff_tg D the own Metal2
and Via1 moved from OBS to the PIN; the decaps' Metal2 is on internal nets and stays OBS). The own Via1 left out of the LEF, as in the trial,
failed here: `make block` routed, but the kit's DRC found V1.a 4 and M2.c1 2 at two router
Via1 placed 0.09 / 0.02 um off, half over hvinv_x4 Y's own Via1 (u_pa, u_po; one merged cut). With
the Via1 as PORT shapes the run above reached every pin (no DRT-0073), no router Via1
overlaps a cell Via1 (0 of 91, KLayout count on `6_final.gds`) and DRC is clean. This
differs from the trial's "strap and vias in PIN D: fails"; not re-run in that form.
`checks/lef_pins.py` fails a LEF with an OBS rectangle on metal of a pin's own net (the
old lib/ LEF: hvinv_x4, hvbuf_x2, hvdcb_x2, hvdff_tg) and proves it on two damaged copies
(`--self-test`, in `make check`).

### Pin access (hvseila_imp CKAN)

With all shipped cells in the block the detailed router stopped with `DRT-0073 No access
point for u_m4/CKAN (hvseila_imp)`. In half A the NMOS run was MN1 MN2 MN6 MN5 under MP1 MP2
MP6 MP5, so the gate columns were CKAN/CKA and CKA/CKAN: the two clocks crossed over in
Metal1, and CKAN was left as 0.16 um Metal1 between three Metal2 straps (CKA twice and an
internal net), with no room for a Via1 and its Metal2 pad. Fix (cells/hvseila_imp recipe,
16 sites kept): half A's NMOS run reversed to MN5 MN6 MN2 MN1 (the same VSS-SAN-X1-TAN-VSS
diffusion), so CKA (MN6/MP2) and CKAN (MN2/MP6) each have one straight shared gate; hvseila_ref
follows through `like`. Cell checks: `make build/check/{drc,lvs,pex,sim}/hvseila_{imp,ref}.ok`
clean / match / pass, `checks/pair_spacing.py hvseila_imp hvseila_ref` pass (least margin
0.141 um, unchanged pairs), `build/check/drc/abut_array.ok` clean, unit 4/4.
Trial (`make -C flow W=<scratch>/pinv_nrev/flow TUFF_BUILD=<scratch>/pinv_nrev/build
TUFF_VIEWS=<its LEF + lib/*.lib>`): `block: passed: cells ok, DRC clean, LVS match, timing met`.
A `sites 17` variant of the old order, run the same way, also routed, DRC clean, LVS match. The
DRC (M2.b, M2.d, a 0.01 um TGO.e sliver) and LVS mismatch seen in an earlier 17-site trial
came from running the flow with the 17-site LEF but `TUFF_BUILD` of the tree it ran in,
i.e. the 16-site GDS: 0.48 um site - 2 x 0.235 um ThickGateOx overhang = the 0.01 um sliver.
A variant run must pass `TUFF_BUILD` with `TUFF_VIEWS`; `flow/check_cells.py lef --gds-dir` now stops such a run before routing (it names hvseila_imp, LEF 8.160 x 12.600, GDS 7.680 x 12.600, on that pair).
Guard: `checks/lef_pins.py` (in `make check` via lefpins) now fails a signal pin with no
Metal2 of its own and no place for any of the kit's DEFAULT Via1 (tech LEF) whose Metal1,
cut and Metal2 stay inside the cell and M1.b / V1.b / Mn.b from every other net's LEF shape.
On the old lib/ LEF it names hvseila_imp CKAN and nothing else; its self-test covers a
Metal1-pin cell under Metal2 OBS. It does not model the router's track grid.

### LVS

`run_lvs.py --run_mode=deep` against the routed netlist flattened to devices
(`signoff.py lvs_netlist`). Hierarchical (ORFS's `6_final.cdl` with our cell subcircuits)
fails cell by cell: our cells hold no well ties (hvtap does), so a cell extracted alone has
its wells as extra nets. Flat mode fails the deck's strict port check: every label inside
the cells (pins, storage nodes) becomes a top-level port. Deep mode with a flat schematic
flattens the layout cells (they have no schematic counterpart) and keeps only the block's
labels as ports: match. The verdict is read from the log ("Comparison mode: PASS").

### Views of this run

The table above read the committed lib/ (LEF and Liberty, `make views`), no hand-edited
copy: `make block NPROC=4` on branch `lef`. The earlier runs below used
`TUFF_VIEWS=build/views_block` (the two LEF fixes applied by hand).

### Run time and make check

- The whole CI on 2 cores, 2026-12-16, commit "Cell hvmux2_x1 ... and the power grid over
  the taps": a clean clone, `CI=true taskset -c 0,1 bash .ci/run` (= `make check`, the block
  included): all passed in 1498 s (25.0 min) wall, with a second clean-clone `make check` on
  the other six cores for most of the time (it passed too). The commit before the new cells
  and the grid change took 1941 s the same way.
- `taskset -c 0,1 make block NPROC=2 TUFF_VIEWS=build/views_block` from an empty build/flow
  (generator already built): 3 min 06 s, 3 min 10 s and 3 min 36 s wall in three runs (the
  table above is the last: flow, sign-off, then the damage proof), on this shared machine
  (load 10-18 from other work). The results were the same in every run.
- `taskset -c 0,1 make check TUFF_VIEWS=.../build/views_block` on a clean clone of this
  branch (commit "flow: run ORFS with -j1"): 17 min 50 s wall, all passed, the block included
  (in that run the flow took 145 s and the sign-off 146 s, sharing the two cores with the
  other checks). The same run with the block failing at its start took 7 min 15 s. Well
  inside CI's 60 min on 2 cores, so `make check` runs the block (`build/check/block.ok`);
  make check as a whole has grown since (README.md, CI time).
  The checks branch `views` adds (arc, sta, specify) were not in this measurement.
- The damage proof (`flow/damage.py`, part of `make block`), on the wires that
  `tests/cases/damage/block.tsv` names by a point: a Metal2 wire copied 0.105 um
  (half of Mn_b) beside a routed one -> the kit's DRC reports M2.b; a routed Metal2 wire
  deleted -> the kit's LVS does not match. Each makes `signoff.py` exit 1. Shown once on the
  make target too: `make -C flow block` on a copy of build/flow whose 6_final.gds was the
  cut copy failed (make exit 2; DRC M2.d 1, LVS MISMATCH) and left no block.ok.
