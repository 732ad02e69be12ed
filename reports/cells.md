# tuffslice cells

Written by `make check` (checks/report.py) from what the build measured; do not edit.

| cell | kind | size (um) | area (um2) | devices | DRC in context | LVS (KLayout) | XOR vs kit |
|---|---|---|---|---|---|---|---|
| hvinv_x1 | logic | 1.44 x 6.30 | 9.07 | 2 | clean | match (build/lvs/hvinv_x1) | distinct from all 130 kit cells |
| hvinv_x4 | logic | 3.84 x 6.30 | 24.19 | 8 | clean | match (build/lvs/hvinv_x4) | distinct from all 130 kit cells |
| hvbuf_x2 | logic | 3.36 x 6.30 | 21.17 | 6 | clean | match (build/lvs/hvbuf_x2) | distinct from all 130 kit cells |
| hvtinv_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean | match (build/lvs/hvtinv_x1) | distinct from all 130 kit cells |
| hvtg_x1 | logic | 1.44 x 6.30 | 9.07 | 2 | clean | match (build/lvs/hvtg_x1) | distinct from all 130 kit cells |
| hvcel2_x1 | logic | 2.40 x 6.30 | 15.12 | 4 | clean | match (build/lvs/hvcel2_x1) | distinct from all 130 kit cells |
| hvdcb_x2 | logic | 4.80 x 6.30 | 30.24 | 8 | clean | match (build/lvs/hvdcb_x2) | distinct from all 130 kit cells |
| hvtiehi | tie | 1.44 x 6.30 | 9.07 | 2 | clean | match (build/lvs/hvtiehi) | distinct from all 130 kit cells |
| hvtielo | tie | 1.44 x 6.30 | 9.07 | 2 | clean | match (build/lvs/hvtielo) | distinct from all 130 kit cells |
| hvdecap_8 | decap | 3.84 x 6.30 | 24.19 | 8 | clean | match (build/lvs/hvdecap_8) | distinct from all 130 kit cells |
| hvdecap_16 | decap | 7.68 x 6.30 | 48.38 | 16 | clean | match (build/lvs/hvdecap_16) | distinct from all 130 kit cells |
| hvtap | tap | 0.96 x 6.30 | 6.05 | 0 | clean | match (build/lvs/hvtap) | distinct from all 130 kit cells |
| hvfill_1 | fill | 0.48 x 6.30 | 3.02 | 0 | clean | match (build/lvs/hvfill_1) | distinct from all 130 kit cells |
| hvfill_2 | fill | 0.96 x 6.30 | 6.05 | 0 | clean | match (build/lvs/hvfill_2) | distinct from all 130 kit cells |
| hvfill_4 | fill | 1.92 x 6.30 | 12.10 | 0 | clean | match (build/lvs/hvfill_4) | distinct from all 130 kit cells |
| hvfill_8 | fill | 3.84 x 6.30 | 24.19 | 0 | clean | match (build/lvs/hvfill_8) | distinct from all 130 kit cells |
| hvdff_tg | storage | 6.24 x 12.60 | 78.62 | 22 | clean | match (build/lvs/hvdff_tg) | distinct from all 130 kit cells |

Abutment array (every cell beside every other, both orientations, rows flipped and not): DRC clean.

Generator: `tuffgen: 17 cells built in 96.7 ms, 35 files written in 75.4 ms`

How each figure was made:

- size, area, devices: `build/cmake/tuffgen --out build` (table `build/gds/cells.tsv`); devices counted from the schematic the layout was built from.
- DRC: `python3 checks/drc.py build/drc/<cell>.gds` = the kit's `run_drc.py --no_density` (full deck) on the cell between hvtap cells (device-less cells between hvdecap_8 cells); the array: `python3 checks/drc.py build/gds/abut_array.gds`.
- LVS: `python3 checks/lvs.py <cell>` = the kit's `run_lvs.py` on the same context against the hand-written schematic (converted to M-form CDL by `checks/cdl.py`); verdict read from the log.
- XOR: `python3 checks/xor_kit.py --self-test build/gds/*.gds` (Activ, GatPoly, Metal1; 8 orientations; the self-test plants a mirrored copy of sg13g2_inv_1 and must catch it).
