#!/usr/bin/env python3
"""XOR (Activ, GatPoly, Metal1) every cell of ours against every cell of the kit's
sg13g2_stdcell and sg13g2_io libraries, in all eight orientations, aligned on the bounding
box: a pair with an empty XOR on all three layers is a copy, and fails the check.

    xor_kit.py GDS... [--self-test] [--all-cells]

--self-test also plants a renamed, mirrored copy of a kit cell and requires the check to
catch it (a check that cannot fail proves nothing). --all-cells checks every cell of each
file, not only its top cell (a slice GDS: its cells and the structures the generator adds
for it). Exit 0 distinct, 1 a copy found, 2 error.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
KIT_LIBS = (("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"),
            ("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds"))


def signature(layout, cell, layer_ids):
    import klayout.db as db
    regs = []
    for li in layer_ids:
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        r.merge()
        regs.append(r)
    box = db.Box()
    for r in regs:
        box += r.bbox()
    return regs, box


def layer_ids(layout, nums):
    return [layout.find_layer(l, d) if layout.find_layer(l, d) is not None else None for (l, d) in nums]


def orientations():
    import klayout.db as db
    return [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


def equal(ours, theirs):
    """True when some orientation of `ours` equals `theirs` on every layer."""
    import klayout.db as db
    regs_a, box_a = ours
    regs_b, box_b = theirs
    if box_a.empty() or box_b.empty():
        return False
    for t in orientations():
        tb = box_a.transformed(t)
        if tb.width() != box_b.width() or tb.height() != box_b.height():
            continue
        shift = db.Trans(box_b.left - tb.left, box_b.bottom - tb.bottom)
        if all((ra.transformed(t).transformed(shift) ^ rb).is_empty() for ra, rb in zip(regs_a, regs_b)):
            return True
    return False


def kit_signatures(nums):
    import klayout.db as db
    sigs = []
    for parts in KIT_LIBS:
        path = kit.kit_file(*parts)
        ly = db.Layout()
        ly.read(path)
        ids = layer_ids(ly, nums)
        for c in ly.each_cell():
            sigs.append((os.path.basename(path), c.name, signature(ly, c, ids)))
    return sigs


def check_files(paths, sigs, nums, all_cells=False):
    """The top cell of each file (every cell of it with all_cells: a slice holds our cells and
    the structures its generator adds) against every kit cell; returns the copies."""
    import klayout.db as db
    copies = []
    for p in paths:
        ly = db.Layout()
        ly.read(p)
        ids = layer_ids(ly, nums)
        for top in (list(ly.each_cell()) if all_cells else [ly.top_cell()]):
            ours = signature(ly, top, ids)
            hits = [f"{lib}:{name}" for lib, name, s in sigs if equal(ours, s)]
            print(f"xor {top.name}: {'COPY of ' + ', '.join(hits) if hits else f'distinct from all {len(sigs)} kit cells'}")
            if hits:
                copies.append(top.name)
    return copies


def self_test(sigs, nums, out_dir, all_cells=False):
    """Plant a mirrored, renamed copy of a kit cell; the check must call it a copy. With
    all_cells the copy is a subcell, placed in a top cell of its own (only the check of
    every cell can see it)."""
    import klayout.db as db
    src = db.Layout()
    src.read(kit.kit_file(*KIT_LIBS[0]))
    cell = src.cell("sg13g2_inv_1")
    dst = db.Layout()
    dst.dbu = src.dbu
    top = dst.create_cell("planted_copy")
    for (l, d) in nums:
        si, di = src.find_layer(l, d), dst.layer(l, d)
        if si is not None:
            top.shapes(di).insert(db.Region(cell.begin_shapes_rec(si)).transformed(db.Trans(db.Trans.M90)))
    name = "planted_copy"
    if all_cells:
        name = "planted_sub"
        wrap = dst.create_cell("planted_top")
        wrap.insert(db.CellInstArray(top.cell_index(), db.Trans(5000, 0)))
        wrap.shapes(dst.layer(*nums[2])).insert(db.Box(0, 0, 400, 400))
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, name + ".gds")
    dst.write(path)
    return bool(check_files([path], sigs, nums, all_cells))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", nargs="*")
    ap.add_argument("--self-test", action="store_true")
    ap.add_argument("--all-cells", action="store_true", help="every cell of each file, not only its top cell")
    a = ap.parse_args()
    try:
        layers = kit.kit_layers()
        nums = [layers[n] for n in LAYERS]
        sigs = kit_signatures(nums)
        copies = check_files(a.gds, sigs, nums, a.all_cells)
        caught = True
        if a.self_test:
            caught = self_test(sigs, nums, os.path.join(kit.ROOT, "build", "xor"), a.all_cells)
            print(f"xor self-test: planted copy of sg13g2_inv_1{' as a subcell' if a.all_cells else ''} "
                  f"{'caught' if caught else 'MISSED'}")
        if a.all_cells:
            print(f"xor: {'COPY: ' + ', '.join(copies) if copies else 'distinct'} (every cell of {len(a.gds)} file(s) "
                  f"against all {len(sigs)} kit cells)"
                  f"{'; self-test ' + ('caught' if caught else 'MISSED') + ' a planted subcell copy' if a.self_test else ''}")
        if not caught:
            sys.exit(1)
    except (kit.CheckError, OSError, KeyError) as e:
        kit.die(str(e))
    sys.exit(1 if copies else 0)


if __name__ == "__main__":
    main()
