#!/usr/bin/env python3
"""Layout pictures of the datasheet: one PNG of every shipped cell's GDS (build/gds), drawn
with the kit's layer properties (sg13g2.lyp), into build/views/datasheet/<cell>.png.

    pictures.py [CELL ...] [--px N]
    pictures.py --gds FILE --out-dir DIR [--px N]     (the top cell of another layout: a slice)

Default: every shipped cell; N pixels per um (default 60). The pictures are not committed.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import cellspec  # noqa: E402
from cellspec import kit  # noqa: E402

OUT = os.path.join(kit.ROOT, "build", "views", "datasheet")


def picture(cell, px, gds=None, out_dir=OUT):
    """<out_dir>/<cell>.png of the top cell of `gds` (default build/gds/<cell>.gds)."""
    import klayout.lay as lay
    gds = gds or os.path.join(kit.ROOT, "build", "gds", cell + ".gds")
    if not os.path.exists(gds):
        raise kit.CheckError(f"{gds} missing (run make gen)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(kit.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(0.3, 0.3)
    w, h = int(box.width() * px), int(box.height() * px)
    os.makedirs(out_dir, exist_ok=True)
    out = os.path.join(out_dir, cell + ".png")
    tmp = out + ".tmp.png"
    view.zoom_box(box)
    view.save_image_with_options(tmp, w, h, 0, 0, 0, box, False)
    os.replace(tmp, out)
    return out, w, h


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--px", type=int, default=60)
    ap.add_argument("--gds")
    ap.add_argument("--out-dir")
    a = ap.parse_args()
    if bool(a.gds) != bool(a.out_dir) or (a.gds and a.cells):
        ap.error("--gds and --out-dir go together, without cell names")
    try:
        if a.gds:
            name = os.path.splitext(os.path.basename(a.gds))[0]
            out, w, h = picture(name, a.px, a.gds, a.out_dir)
            print(f"pictures: {os.path.relpath(out, kit.ROOT)} ({w} x {h} px)", flush=True)
            return
        cells = a.cells or cellspec.shipped_cells()
        for c in cells:
            cellspec.Spec(c)  # unknown or unshipped cells fail here
        for c in cells:
            out, w, h = picture(c, a.px)
            print(f"pictures: {os.path.relpath(out, kit.ROOT)} ({w} x {h} px)", flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))


if __name__ == "__main__":
    main()
