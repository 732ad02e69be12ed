# Test inputs written by the project

- `fakekit/`: a tiny stand-in for the kit's three data files (rules JSON, layer
  properties, tech LEF) with values of our own, so unit tests of the kit readers do not
  depend on (or retype) the real kit's numbers; and an IO LEF of our own
  (`libs.ref/sg13g2_io/lef/sg13g2_io.lef`, 60 um pads) for the tiler's pad-width reader.
- `bad_*.spice`, `bad_*.recipe`: malformed inputs that must give a clear `file:line` error.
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
