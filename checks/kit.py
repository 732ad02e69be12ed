"""Shared helpers for the check scripts: where the kit and the project's lists are.

Facts live in one place each: the cell list is cells/cells.list, the corner list is
tech/corners.tsv, the layer numbers come from the kit's sg13g2.lyp, the rules from the
kit's sg13g2_tech_default.json. This module only reads them.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EDA = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


class CheckError(Exception):
    """An error the user sees as one line."""


def die(msg):
    print(f"{os.path.basename(sys.argv[0])}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    d = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(d):
        raise CheckError(f"kit folder missing: {d}")
    return d


def kit_file(*parts):
    p = os.path.join(kit_dir(), *parts)
    if not os.path.exists(p):
        raise CheckError(f"kit file missing: {p}")
    return p


def read_cell_list(path=None):
    """Rows of cells/cells.list as dicts: name, family, kind, rows, shipped."""
    path = path or os.path.join(ROOT, "cells", "cells.list")
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].split()
            if not line:
                continue
            if len(line) != 5:
                raise CheckError(f"{path}:{n}: want: name family kind rows shipped")
            name, family, kind, rows, shipped = line
            out.append(dict(name=name, family=family, kind=kind, rows=int(rows), shipped=shipped == "yes"))
    return out


def cell_entry(name):
    for e in read_cell_list():
        if e["name"] == name:
            return e
    raise CheckError(f"unknown cell '{name}' (not in cells/cells.list)")


def family_file(entry, ext):
    return os.path.join(ROOT, "cells", entry["family"], entry["family"] + ext)


def kit_layers():
    """Kit layer name -> (layer, datatype), from the kit's sg13g2.lyp."""
    text = open(kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")).read()
    out = {}
    for m in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text):
        out[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return out


def read_layout(gds, top_name):
    """(klayout.db.Layout, its cell top_name) of a GDS; errors name the file."""
    import klayout.db as db
    if not os.path.exists(gds):
        raise CheckError(f"layout missing: {gds} (run make first)")
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(top_name)
    if top is None:
        raise CheckError(f"{gds}: no cell {top_name}")
    return ly, top


def shown(path):
    """path relative to the repository when it lies inside it (for messages), else absolute."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def inner_point(region):
    """A point inside a Manhattan klayout.db.Region: the centre of its largest trapezoid
    (None for an empty region)."""
    traps = region.decompose_trapezoids()  # held: its shapes die with it
    pieces = sorted((s.polygon for s in traps.each()), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    return pieces[0].bbox().center() if pieces else None


def read_corners(path=None):
    """Rows of tech/corners.tsv: name, section, vdd, temp."""
    path = path or os.path.join(ROOT, "tech", "corners.tsv")
    out = []
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].split()
            if line:
                out.append(dict(name=line[0], section=line[1], vdd=float(line[2]), temp=float(line[3])))
    return out
