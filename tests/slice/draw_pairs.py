#!/usr/bin/env python3
"""Draw a synthetic pair-distance case of tests/cases/slice_pairs/ into a GDS (klayout.db),
for the slice mode of checks/pair_spacing.py (its --self-test draws every case into
build/tests/slice_pairs/).

    draw_pairs.py CASE OUT.gds

Case lines (coordinates in um; layers by the kit's names, numbers from the kit's sg13g2.lyp):
  top NAME                              the top cell
  box CELL LAYER X1 Y1 X2 Y2            a rectangle in CELL (created when first named)
  label CELL LAYER TEXT X Y             a text (Metal1.text / Metal2.text) in CELL
  place PARENT CHILD X Y [ORIENT]       an instance; ORIENT r0 r90 r180 r270 m0 m45 m90 m135
  pair, distance, check                 read by checks/pair_spacing.py (ignored here)
Bad input: one line naming the file and line, exit 2. The GDS is written under a temporary
name and renamed.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
import kit  # noqa: E402

ORIENT = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")


def draw(case, out):
    import klayout.db as db
    lay = kit.kit_layers()
    ly = db.Layout()
    ly.dbu = 0.001
    cells, top = {}, None

    def cell(name):
        if name not in cells:
            cells[name] = ly.create_cell(name)
        return cells[name]

    def um(v):
        return int(round(float(v) * 1000))

    for n, line in enumerate(open(case), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        try:
            if t[0] == "top" and len(t) == 2:
                top = t[1]
                cell(top)
            elif t[0] == "box" and len(t) == 7:
                li = ly.layer(*lay[t[2]])
                cell(t[1]).shapes(li).insert(db.Box(um(t[3]), um(t[4]), um(t[5]), um(t[6])))
            elif t[0] == "label" and len(t) == 6:
                li = ly.layer(*lay[t[2]])
                cell(t[1]).shapes(li).insert(db.Text(t[3], db.Trans(um(t[4]), um(t[5]))))
            elif t[0] == "place" and len(t) in (5, 6):
                o = t[5] if len(t) == 6 else "r0"
                if o not in ORIENT:
                    raise ValueError
                rot = db.Trans(ORIENT.index(o) % 4, o.startswith("m"), um(t[3]), um(t[4]))
                cell(t[1]).insert(db.CellInstArray(cell(t[2]).cell_index(), rot))
            elif t[0] in ("pair", "distance", "check"):
                continue
            else:
                raise ValueError
        except (ValueError, KeyError):
            raise kit.CheckError(f"{case}:{n}: want: top NAME | box CELL LAYER X1 Y1 X2 Y2 | "
                                 f"label CELL LAYER TEXT X Y | place PARENT CHILD X Y [ORIENT] (known kit layer names)")
    if top is None:
        raise kit.CheckError(f"{case}: no top line")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, out)
    return out


def main():
    if len(sys.argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        sys.exit(2)
    try:
        draw(sys.argv[1], sys.argv[2])
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))


if __name__ == "__main__":
    main()
