# Test inputs written by the project

- `fakekit/`: a tiny stand-in for the kit's three data files (rules JSON, layer
  properties, tech LEF) with values of our own, so unit tests of the kit readers do not
  depend on (or retype) the real kit's numbers; and an IO LEF of our own
  (`libs.ref/sg13g2_io/lef/sg13g2_io.lef`, 60 um pads) for the tiler's pad-width reader.
- `bad_*.spice`, `bad_*.recipe`: malformed inputs that must give a clear `file:line` error.
- `bad/`: the bad-input cases of `tests/input/test_bad_input.py`, each one edit from
  an input that must pass. `lef_ok.lef`: a complete LEF of two made-up macros (not cells);
  `lef_cut_boundary.lef` is it without its last line (ends after `END hvbad_b`, no
  `END LIBRARY`), `lef_cut_macro.lef` cut inside MACRO hvbad_b (after `END Y`),
  `lef_cut_number.lef` cut inside a number (`SIZE 4.`), `lef_rect3.lef` a RECT with three
  numbers (line 52). `cdl_ok.spice`: hvinv_x1's devices as the LVS reference reads them;
  `cdl_noeq.spice` line 3 `l0.45u`, `cdl_nonumber.spice` line 4 `w=3.5x`, `cdl_now.spice`
  line 3 without `w=`.
- `sta/tuffslice_sta.v`: a hand-written netlist for OpenSTA (`checks/sta.py`): clock
  buffer, flip-flops, a three-state bus; shipped cells only (checked).
- `views/*.v`: test models for the model explorer of bench/char (`tests/views/test_model.py`):
  a latch with two clock pairs, an inverting latch, a falling-edge flip-flop. Not cells.
- `views/dcnet.spice`: an extraction-style netlist (nets split by wire resistors into N,
  N.t<k>, N.n<k>, wire capacitors) for the DC netlist of the leakage benches
  (`tests/views/test_leakage.py`, which also damages copies of it). Not a cell.
- `pairs/`: damaged pair lists (`# cell CELL expect TEXT` on the first line) that
  `checks/pair_spacing.py --self-test` must fail with TEXT: a minimum beyond the cell, two
  nodes in one half, a net without diffusion paired with one that has; for pairs judged on
  gate poly (nets without diffusion): both nets gating one half, a net gating both halves,
  a minimum beyond the cell, two nets that neither have diffusion nor gate a device (the rails
  of hvfill_1). `cross_*`: cross lines (a pass device between the halves, reports/topology.md
  section 6) on hvdff_rh1: two nodes no device joins, an exempt terminal shared with another
  device (`# recipe OLD => NEW` lines damage a copy of the recipe), an exempt terminal closer
  than the pair's minimum; `cross_ok` must pass (`# cell CELL pass TEXT`). The cross cases are
  also run through the generator by `tests/unit/tuffgen_cli.sh`.
- `big/`: a synthetic 66-device double-height cell (not a library cell) that
  `tests/unit/gen_budget.py` generates to measure how the generator and router scale.
  `big/budget.tsv`: the generator's budget as counts (the router's A* expansions summed over
  every cell, and those of the synthetic cell), each limit with why it was chosen; the test
  also runs its gate with each limit at the measured count (must pass) and one below (must fail).
- `slice/shift.pattern`: the bits `bench/slice_sim.py` shifts into a slice through SI (16 bits:
  0->1, 1->0, runs 00, 000, 11, 111). `slice/bad_pins.spice`: a structural netlist of
  hvslice_cfg2 with a pin count wrong on line 9 (hvbuf_x2 given three nets); the slice bench
  and LVS must refuse it with one line naming the file and line (`tests/slice/test_faults.py`).
- `slice_pairs/*.case`: synthetic layouts for the slice mode of `checks/pair_spacing.py`
  (drawn into build/slice/<slice>/pairs/cases/ by `tests/slice/draw_pairs.py`; not cells): two
  labelled nets at a stated distance, measured exactly across layers and hierarchy (Metal1 vs
  Metal2 in a subcell; diffusion vs GatPoly corner to corner through Cont, Metal1, Via1,
  Metal2; a rotated subcell 1.995 um away, just past 2.0; a Metal1/Metal2 crossing, 0), each
  with minima just met and one grid step past; and nets that must fail as missing (no label,
  a label only inside a subcell, a label on no shape of its layer).
- `not_met/`: lists of figures not yet met for `tests/ci/test_not_met.sh`: `empty.tsv` (the
  header alone: the release gate lets it pass), `one_row.tsv` (one row: the gate must refuse),
  and malformed lists that must give one line naming the file and line, exit 2: a row with
  four fields (`bad_fields`), an empty field (`bad_empty`), a figure listed twice
  (`bad_twice`), no header line (`bad_header`).
- `damage/cells.tsv`: the damage suite's runs (`checks/damage.py`, `make damage`): one row
  per run, kind, cell and what is changed where (um in the cell's coordinates; the columns
  in its header). `damage/block.tsv`: the test block's damage (`flow/damage.py`): a kind and
  a point on the routed Metal2 wire it copies or deletes. Both were picked by `--pick` with
  the seeds the suites used before (2026, 1): they damage exactly what those seeds chose.
- `damage/bad_*.tsv`, `damage/ok_*.tsv`: rows that `tests/damage/test_cases.py` must see
  refused with the file and the line named on the first line (`# expect LINE TEXT`) or
  applied (`# pass TEXT`). Malformed: an unknown kind, a column missing, a bad number, a block
  row without Y. Stale on today's cells: no Metal1 at the point, a shape moved to exactly M1.b
  from its neighbour (`ok_cells_spacing.tsv`: one grid step closer, applied), a contact on no
  GatPoly, a device not in the schematic, a carve that splits no net, a port not on the
  subckt line (`bad_cells_port.tsv`), a size change of a device that netgen would merge with
  a parallel twin (`bad_cells_twin.tsv`), a pin RECT beyond the pin's count, a Liberty number the file does not hold (`bad_cells_lib.tsv`), an index beyond
  its table (`bad_cells_libpoint.tsv`); malformed: an INDEX that is not -, J or I,J
  (`bad_cells_libindex.tsv`), one port named twice (`bad_cells_sameport.tsv`), a KEY other
  than w or l, a SIDE other than past+, past-, inside+, inside- (`ok_cells_lvs.tsv`: a port
  exchange and a size just inside, applied). `bad_lvscase_*.tsv`, `ok_lvscase.tsv`: rows in
  the form of `tests/fixtures/c-r1-lvs-damage` for `tests/damage/test_lvs_case.py`: a size
  on netgen's tolerance (no known answer), an old value or subckt line that the schematic
  does not hold, a change of neither form, a device with a parallel twin; applied: a
  subckt line in another order, an L and a W within and past the tolerance. The block rows run on a
  synthetic block the test draws from the kit's Mn_b: no Metal2 at the point, a shape under
  2 um, a copy that would touch the neighbour (`ok_block.tsv`: the neighbour one grid step
  clear, applied).
- `spec/`: malformed copies of the specification's table (`tech/spec.tsv`) that its reader must
  refuse with file:line (`tests/seu/test_judge.py`): a row with three fields (`bad_fields.tsv`
  line 3), a value that is no number (`bad_number.tsv` line 3), a name twice (`bad_twice.tsv`
  line 4).
- `mutants/bad_*.tsv`: mutant tables that `tests/mutants/run.py --self-test` must refuse with
  the text on their first line (`# expect TEXT`): a row of six fields, an unknown kind, an
  original the file does not hold, a judged original found three times, a mutant equal to
  its original, a `none` row with a test, a test that is not a python3 command, a test that
  fails on the unmutated copy, a mutant its test does not catch (MISSED: the CI time's `<=`
  made `<`, judged by a case that does not look at it), a file whose other choice no row
  covers, a limit the specification does not hold, a limit moved up but not down.
