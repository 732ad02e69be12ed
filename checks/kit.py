"""Shared helpers for the check scripts: where the kit and the project's lists are.

Facts live in one place each: the cell list is cells/cells.list, the corner list is
tech/corners.tsv, the limits of the specification are tech/spec.tsv, the layer numbers come from the kit's sg13g2.lyp, the rules from the
kit's sg13g2_tech_default.json. This module only reads them.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CheckError(Exception):
    """An error the user sees as one line."""


def die(msg):
    print(f"{os.path.basename(sys.argv[0])}: error: {msg}", file=sys.stderr)
    sys.exit(2)


def python_eda():
    """The Python that runs the kit's run_drc.py and run_lvs.py (klayout, docopt): $PYTHON_EXE."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise CheckError("PYTHON_EXE is not set: point it at the Python with klayout and docopt that runs the kit's decks")
    return exe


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


def rule_um(name):
    """A rule value (um) of the kit's sg13g2_tech_default.json, by its key there (M1_b, Mn_b ...)."""
    import json
    path = kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    rules = json.load(open(path))["drc_rules"]
    if name not in rules:
        raise CheckError(f"{path}: no rule {name}")
    return rules[name]


def table_rows(path):
    """(where, fields) of every row of a whitespace table with '#' comments: where is
    "<path>:<line>" (the path relative to the repository) for the row's errors."""
    with open(path) as f:
        for n, line in enumerate(f, 1):
            t = line.split("#", 1)[0].split()
            if t:
                yield f"{shown(path)}:{n}", t


def tsv_rows(path):
    """(where, fields) of every row of a tab-separated file with '#' comment lines and blank
    lines (fields stripped; they may hold spaces), where as in table_rows."""
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if line.strip() and not line.startswith("#"):
                yield f"{shown(path)}:{n}", [x.strip() for x in line.rstrip("\n").split("\t")]


def read_cell_list(path=None):
    """Rows of cells/cells.list as dicts: name, family, kind, rows, shipped, and where
    ("<list>:<line>", for errors about the cell's files)."""
    path = path or os.path.join(ROOT, "cells", "cells.list")
    out = []
    for where, line in table_rows(path):
        if len(line) != 5:
            raise CheckError(f"{where}: want: name family kind rows shipped")
        name, family, kind, rows, shipped = line
        if not rows.isdigit():
            raise CheckError(f"{where}: rows '{rows}' is not a count")
        out.append(dict(name=name, family=family, kind=kind, rows=int(rows), shipped=shipped == "yes", where=where))
    return out


def cell_entry(name):
    for e in read_cell_list():
        if e["name"] == name:
            return e
    raise CheckError(f"unknown cell '{name}' (not in cells/cells.list)")


def family_file(entry, ext):
    """cells/<family>/<family><ext> of a cell-list entry; the folder (and, ext given, the
    file) must exist, else the error names the cell-list line."""
    fam = entry["family"]
    folder = os.path.join(ROOT, "cells", fam)
    path = os.path.join(folder, fam + ext)
    where = entry["where"] + ": " if entry.get("where") else ""
    if not os.path.isdir(folder):
        raise CheckError(f"{where}cell {entry['name']}: no folder cells/{fam}")
    if ext and not os.path.isfile(path):
        raise CheckError(f"{where}cell {entry['name']}: no file cells/{fam}/{fam}{ext}")
    return path


def verilog_ports(path, module):
    """[(direction, name)] of `module`'s ANSI port list in path, in declaration order
    (direction input, output or inout; a name list after one direction takes it)."""
    if not os.path.exists(path):
        raise CheckError(f"no Verilog model {shown(path)}")
    text = re.sub(r"//[^\n]*", "", open(path).read())
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise CheckError(f"{shown(path)}: no ANSI module header for {module}")
    out, cur = [], None
    for item in m.group(1).split(","):
        t = item.split()
        if not t:
            continue
        if t[0] in ("input", "output", "inout"):
            cur = t[0]
            t = t[1:]
        t = [w for w in t if w not in ("wire", "reg", "logic")]
        if cur is None or len(t) != 1 or not re.match(r"^\w+$", t[0]):
            raise CheckError(f"{shown(path)}: cannot read port '{item.strip()}' of {module}")
        out.append((cur, t[0]))
    return out


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(m)?$", re.I)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """The value of a SPICE number: a number, a scale suffix (t g meg k m u n p f, any case)
    and an optional unit m (metres: 0.45um). ValueError if it is none."""
    m = SPICE_NUMBER.match(text)
    if not m:
        raise ValueError(f"'{text}' is not a number")
    return float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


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


def same_as_origin(fixture):
    """Whether a fixture (tests/fixtures/<case>/<file>, a copy of a shared case) equals its
    origin shared/cases/<case>/<file> beside the repository; None when that folder is absent."""
    origin = os.path.join(os.path.dirname(ROOT), "shared", "cases", os.path.basename(os.path.dirname(fixture)),
                          os.path.basename(fixture))
    if not os.path.exists(origin):
        return None
    return open(origin, "rb").read() == open(fixture, "rb").read()


def inner_point(region):
    """A point inside a Manhattan klayout.db.Region: the centre of its largest trapezoid
    (None for an empty region)."""
    traps = region.decompose_trapezoids()  # held: its shapes die with it
    pieces = sorted((s.polygon for s in traps.each()), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
    return pieces[0].bbox().center() if pieces else None


SPEC = os.path.join(ROOT, "tech", "spec.tsv")


def read_spec(path=None):
    """{name: dict(value, unit, source, where)} of tech/spec.tsv: the limits and targets of the
    specification, one row each (tab-separated: name, value, unit, source), '#' lines are
    comments. A malformed row (field count, a value that is no number, an empty source, a
    name twice) is refused with file:line."""
    path = path or SPEC
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            where = f"{shown(path)}:{n}"
            t = [x.strip() for x in line.rstrip("\n").split("\t")]
            if len(t) != 4 or not all(t):
                raise CheckError(f"{where}: want four tab-separated fields: name value unit source")
            name, value, unit, source = t
            if name in out:
                raise CheckError(f"{where}: {name} again (first at {out[name]['where']})")
            try:
                v = float(value)
            except ValueError:
                raise CheckError(f"{where}: value '{value}' of {name} is not a number")
            out[name] = dict(value=v, unit=unit, source=source, where=where)
    return out


def spec(name, path=None):
    """The value of one limit of tech/spec.tsv (a missing name is an error naming the file)."""
    rows = read_spec(path)
    if name not in rows:
        raise CheckError(f"{shown(path or SPEC)}: no limit {name}")
    return rows[name]["value"]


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
