#!/usr/bin/env python3
"""The slice is as wide as the kit's IO pad cells: the width of the slice's boundary
(prBoundary of its top cell, read with klayout.db from build/slice/SLICE.gds) must equal the
SIZE of every sg13g2_IOPad* MACRO of the kit's sg13g2_io LEF (read here, independently of
the generator), and the abutted pair (SLICE_abut.gds) must hold two slices one pad width
apart, each boundary touching the next.

    slice_width.py SLICE [--gds FILE] [--lef FILE] [--self-test]

--lef replaces the kit's IO LEF; --self-test first requires the check to fail against LEF
files whose pads are one manufacturing grid step wider and narrower than the slice (written
into build/slice/SLICE/width/), and to pass against a copy of the kit's own.
Exit 0 pass, 1 fail, 2 error.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import slices  # noqa: E402


def kit_io_lef():
    return kit.kit_file("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")


def pad_width_um(lef):
    """The one width of the sg13g2_IOPad* MACROs of a LEF (um); errors name the file."""
    if not os.path.exists(lef):
        raise kit.CheckError(f"{lef}: no such file")
    widths, macro = {}, None
    for n, line in enumerate(open(lef), 1):
        t = line.split("#", 1)[0].split()
        if t[:1] == ["MACRO"] and len(t) > 1:
            macro = t[1]
        elif t[:1] == ["SIZE"] and macro and macro.startswith("sg13g2_IOPad"):
            if len(t) < 4 or t[2] != "BY":
                raise kit.CheckError(f"{lef}:{n}: cannot read SIZE of {macro}")
            widths[macro] = float(t[1])
    if not widths:
        raise kit.CheckError(f"{lef}: no sg13g2_IOPad* MACRO with a SIZE")
    if len(set(widths.values())) != 1:
        raise kit.CheckError(f"{lef}: IO pad widths differ: {sorted(set(widths.values()))}")
    return next(iter(widths.values())), len(widths)


def layout_facts(gds, top):
    """(box of the top cell's own prBoundary in um as (x0, y0, x1, y1) or None, [x of each
    instance the top cell places, um])."""
    import klayout.db as db
    ly, cell = kit.read_layout(gds, top)
    li = ly.find_layer(*kit.kit_layers()["prBoundary.drawing"])
    box = db.Region(cell.shapes(li)).bbox() if li is not None else db.Box()  # its own, not its cells'
    own = None if box.empty() else (box.left * ly.dbu, box.bottom * ly.dbu, box.right * ly.dbu, box.top * ly.dbu)
    return own, sorted(inst.trans.disp.x * ly.dbu for inst in cell.each_inst())


def check(name, gds, lef, abut):
    """(ok, message)."""
    want, n = pad_width_um(lef)
    own, _ = layout_facts(gds, name)
    if own is None:
        return False, f"{name}: the top cell has no prBoundary of its own"
    got = own[2] - own[0]
    if abs(got - want) > 1e-6:
        return False, f"{name}: {got:.3f} um wide, the kit's IO pads {want:.3f} um ({os.path.basename(lef)})"
    if abs(own[0]) > 1e-6:
        return False, f"{name}: boundary starts at x {own[0]:.3f}, not 0"
    if abut:
        _, xs = layout_facts(abut, name + "_abut")
        if len(xs) != 2 or abs(xs[1] - xs[0] - want) > 1e-6:
            return False, f"{name}_abut: slices at x {xs}, want two one pad width ({want:.3f} um) apart"
    return True, f"{name}: {got:.3f} um wide = the width of the kit's {n} IO pad cells ({os.path.basename(lef)})" + \
        (", the abutted pair one pad width apart" if abut else "")


def self_test(name, gds, work):
    """Pads one grid step wider and narrower must fail; the kit's own width must pass."""
    import pair_spacing
    os.makedirs(work, exist_ok=True)
    want, _ = pad_width_um(kit_io_lef())
    step = pair_spacing.manufacturing_grid()
    lines = open(kit_io_lef()).read().splitlines(keepends=True)
    for tag, w in (("wider", want + step), ("narrower", want - step), ("same", want)):
        path = os.path.join(work, f"io_{tag}.lef")
        macro, out = None, []
        for line in lines:  # the pads' SIZE lines get width w, nothing else changes
            t = line.split()
            if t[:1] == ["MACRO"] and len(t) > 1:
                macro = t[1]
            if t[:1] == ["SIZE"] and macro and macro.startswith("sg13g2_IOPad"):
                line = line.replace(t[1], f"{w:.3f}", 1)
            out.append(line)
        with open(path + ".tmp", "w") as f:
            f.writelines(out)
        os.replace(path + ".tmp", path)
        ok, msg = check(name, gds, path, None)
        if ok != (tag == "same"):
            return False, f"self-test: pads {tag} ({w:.3f} um): {'passed' if ok else 'failed'}: {msg}"
    return True, f"self-test: pads one grid step ({step:g} um) wider and narrower caught, the same width passed"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("slice")
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    try:
        slices.slice_entry(a.slice)
        gds = a.gds or slices.gds(a.slice)
        st = ""
        if a.self_test:
            ok, st = self_test(a.slice, gds, slices.run_dir(a.slice, "width"))
            print(st)
            if not ok:
                sys.exit(1)
        ok, msg = check(a.slice, gds, a.lef or kit_io_lef(), None if a.gds else slices.gds(a.slice, "_abut"))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"width {'pass' if ok else 'FAIL'}: {msg}" + ("; self-test pass" if a.self_test else ""))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
