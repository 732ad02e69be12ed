#!/usr/bin/env python3
"""The kit's full DRC deck (checks/drc.py: run_drc.py --no_density, extra rules on) over every
cell's context in one run: the contexts build/drc/CELL.gds side by side in one layout, each
violation given to the context whose box holds it, one verdict per cell.

    drc_cells.py CELL [CELL ...] --out DIR [--self-test]

The deck's start-up (reading the kit's rule files) cost each separate run about 11 of its 12
CPU-seconds on the smallest cell; one run over all 27 contexts takes about a minute where
27 runs took five. The contexts are placed GAP apart: a violation drawn between two of them
(a rule reaching farther than the gap) belongs to no context and is an error, so a gap too
small can never pass unseen, and a violation inside a context is the one the context alone
shows (DRC is local; shapes GAP apart never merge).

--self-test first runs the same on the first three cells twice, with a Metal1 square half the
kit's M1.a wide (rule value from the kit) drawn inside the second context, which must give
that cell M1.a and the other two clean, and with the square drawn in the gap between the
first two contexts, which must stop with the error of a violation in no context.

Writes DIR/cells.gds (top cell drc_cells), the kit's run in DIR/run and DIR/CELL.txt per cell:
"drc CELL: clean" or "drc CELL: N violations: rule:n, ..." (checks/drc.py's words). Exit 0
when the run completed and every violation was placed (whatever the verdicts: the per-cell
stamps judge them), 2 on an error.
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drc  # noqa: E402
import kit  # noqa: E402

GAP_UM = 50.0      # between contexts; checked, not assumed: see the docstring


def merge(cells, path, square=None):
    """Write the contexts side by side into path; return {cell: box in um}. square: (k, where)
    draws a Metal1 square half M1.a wide at the centre of the k-th context (where "in") or of
    the gap after it ("gap"), for the self-test."""
    import klayout.db as db
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("drc_cells")
    x, boxes = 0, {}
    for c in cells:
        gds = os.path.join(kit.ROOT, "build", "drc", c + ".gds")
        if not os.path.exists(gds):
            raise kit.CheckError(f"layout missing: {gds} (run make first)")
        src = db.Layout()
        src.read(gds)
        tops = src.top_cells()
        if len(tops) != 1:
            raise kit.CheckError(f"{gds}: {len(tops)} top cells, want one")
        if abs(src.dbu - out.dbu) > 1e-12:
            raise kit.CheckError(f"{gds}: database unit {src.dbu}, want {out.dbu}")
        bb = tops[0].bbox()
        cell = out.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        dx, dy = x - bb.left, -bb.bottom
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        boxes[c] = bb.moved(dx, dy).to_dtype(out.dbu)
        x += bb.width() + int(round(GAP_UM / out.dbu))
    if square:
        k, where = square
        b = boxes[cells[k]]
        m1 = out.layer(*kit.kit_layers()["Metal1.drawing"])
        half = kit.rule_um("M1_a") / 4
        clear = kit.rule_um("M1_b") * 2
        grid = 0.005
        snap = lambda v: round(v / grid) * grid  # noqa: E731
        if where == "gap":
            at = [(b.right + GAP_UM / 2, b.center().y)]
        else:   # a point of the context with no Metal1 within twice M1.b
            at = [(b.left + i * (b.width() / 20), b.bottom + j * (b.height() / 20))
                  for j in range(2, 19) for i in range(2, 19)]
            region = db.Region(top.begin_shapes_rec(m1))
            at = [(x, y) for x, y in at if region.interacting(db.Region(db.DBox(
                x - clear, y - clear, x + clear, y + clear).to_itype(out.dbu))).is_empty()][:1]
            if not at:
                raise kit.CheckError(f"self-test: no place in {cells[k]}'s context free of Metal1")
        x, y = snap(at[0][0]), snap(at[0][1])
        top.shapes(m1).insert(db.DBox(x - half, y - half, x + half, y + half))
    out.write(path)
    return boxes


def items(lyrdb):
    """[(rule, box in um)] of every violation in a KLayout report database."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(lyrdb)
    out = []
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        box = None
        for v in it.each_value():
            for kind in ("polygon", "edge_pair", "box", "edge", "path", "text"):
                if getattr(v, "is_" + kind)():
                    b = getattr(v, kind)().bbox()
                    box = b if box is None else box + b
                    break
        out.append((rule, box))
    return out


def verdicts(cells, out, square=None):
    """One merged run: {cell: {rule: count}}; raises on a violation in no context."""
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, "cells.gds")
    boxes = merge(cells, gds, square)
    run = os.path.join(out, "run")
    drc.run_drc(gds, run, "drc_cells")
    dbs = glob.glob(os.path.join(run, "*_full.lyrdb")) or glob.glob(os.path.join(run, "*.lyrdb"))
    found = {c: {} for c in cells}
    stray = []
    for d in dbs:
        for rule, box in items(d):
            owner = [c for c, b in boxes.items() if box is not None and b.contains(box.center())]
            if len(owner) != 1:
                stray.append(f"{rule} at {box}")
                continue
            found[owner[0]][rule] = found[owner[0]].get(rule, 0) + 1
    if stray:
        raise kit.CheckError(f"{len(stray)} violation(s) in no one context (the contexts interact across "
                             f"the {GAP_UM:g} um gap, or a marker has no shape): {'; '.join(stray[:5])}")
    return found, gds


def self_test(cells, out):
    three = cells[:3]
    if len(three) < 3:
        raise kit.CheckError("--self-test needs three cells")
    found, _ = verdicts(three, os.path.join(out, "selftest_in"), (1, "in"))
    ok = "M1.a" in found[three[1]] and not found[three[0]] and not found[three[2]]
    got = ", ".join(f"{c} {found[c] or 'clean'}" for c in three)
    print(f"drc_cells self-test: a narrow Metal1 square inside {three[1]}'s context: {got}: "
          f"{'as required' if ok else 'WRONG'}")
    try:
        verdicts(three, os.path.join(out, "selftest_gap"), (0, "gap"))
        gap_ok = False
        print("drc_cells self-test: the square in the gap was placed in a context: WRONG")
    except kit.CheckError as e:
        gap_ok = "in no one context" in str(e)
        print(f"drc_cells self-test: the square in the gap: {'stopped as required' if gap_ok else 'WRONG'} ({e})")
    if not (ok and gap_ok):
        raise kit.CheckError("self-test failed: the per-context verdicts cannot be trusted")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out", required=True)
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    try:
        for c in a.cells:
            kit.cell_entry(c)
        if a.self_test:
            self_test(a.cells, a.out)
        found, gds = verdicts(a.cells, a.out)
        for c in a.cells:
            line = drc.verdict(c, found[c])
            with open(os.path.join(a.out, c + ".txt.tmp"), "w") as f:
                f.write(line + " (one run over every context: " + kit.shown(gds) + ")\n")
            os.replace(os.path.join(a.out, c + ".txt.tmp"), os.path.join(a.out, c + ".txt"))
            print(line, flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    sys.exit(0)


if __name__ == "__main__":
    main()
