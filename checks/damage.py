#!/usr/bin/env python3
"""Damage suite: prove that each check can fail. Every damage run makes a copy in
build/damage/ (sources are never touched), damages it as one row of the committed case
file says, runs the matching checks on the copy, and counts as passed only if each fails
on the copy (but for a size just inside netgen's tolerance, which netgen must pass). That
the same checks pass on the original is what `make check` proved before this runs (the
Makefile makes the damage suite depend on those verdicts).

    damage.py [--cases FILE] [--jobs N] [--kind KIND ...] [--out DIR] [--apply-only]
    damage.py --pick OUT      maintenance: write a fresh case file to OUT

The case file (default tests/cases/damage/cells.tsv) has one row per damage run: the kind,
the cell, then what is changed and where, in um in the cell's own coordinates:
  spacing  CELL X Y DX        the Metal1 shape containing (X, Y) moved DX in x; it must end
                              below M1.b from a Metal1 shape not joined to it
                              -> the kit's DRC reports M1.b
  contact  CELL X Y           the Cont containing (X, Y), the only contact of its GatPoly,
                              removed -> LVS fails
  swap     CELL DEV1 DEV2     the gate nets of two devices of one model swapped in a copy of
                              the schematic -> LVS fails
  ports    CELL PORT1 PORT2   two ports exchanged on the subckt line of a copy of the
                              schematic (the devices untouched) -> the kit's LVS (checks/lvs.py)
                              and netgen (checks/pex.py) fail: a netlist that instantiates the
                              cell by position would wire it wrongly
  size     CELL DEV KEY SIDE  KEY (w or l) of device DEV scaled in a copy of the schematic by
                              1 + 1.1 t (SIDE past+), 1 - 1.1 t (past-), 1 + 0.9 t (inside+) or
                              1 - 0.9 t (inside-), t the relative tolerance that the kit's netgen
                              setup gives the device's model (read from it; the device has no
                              parallel twin that netgen would merge it with) -> past: the kit's
                              LVS and netgen fail; inside: netgen passes (within its tolerance;
                              the kit's LVS is not run: its deck gives MOS devices no tolerance,
                              so any change fails it, as the past rows show)
  cut      CELL X0 Y0 X1 Y1   the Metal1 in that box carved away; a device net must fall in
                              two (our own extraction, not the LVS under test) and no port's
                              metal be touched -> LVS fails
  lefpin   CELL PIN K DX      the K-th RECT (from 1) of signal pin PIN of the cell's MACRO
                              moved DX in x in a copy of the LEF -> the LEF-against-GDS check fails
  lib      CELL CORNER KEY INDEX
                              one number of the cell in a copy of lib/tuffslice_hv_<CORNER>.lib
                              halved, the copy re-written from its numbers as `make views`
                              writes a Liberty (derived entries follow); KEY as
                              bench/char/liberty.py reads numbers (a leakage state's `when`
                              without spaces), INDEX "-" (a scalar), "J" (1-D) or "I,J"
                              (2-D, from 0) -> checks/libchar.py on the copy (measured numbers
                              and probes of make check's run, new probes simulated) fails
A row passes when every check it names exits as the row's kind says (fails, or for the
size kind's inside rows netgen passes). A malformed row (column count, kind, number) or one
that no longer applies to today's cells
(no shape at that point, a device not in the schematic, a cut that splits no net, ...) is an
error naming the file and line (exit 2) before any check runs; nothing is skipped or
re-picked. --apply-only damages the copies (into --out) and stops. --pick chooses afresh for
when the cells change (a seeded generator, the seed and cells of the committed file) and
writes a case file to OUT, never over the committed one unless OUT names it. Output: one
line per damage run, then "N passed, N failed". Exit 1 if any was missed.
"""
import argparse
import collections
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdl  # noqa: E402
import kit  # noqa: E402
import pex  # noqa: E402

B = os.path.join(kit.ROOT, "build")
D = os.path.join(B, "damage")
HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(kit.ROOT, "tests", "cases", "damage", "cells.tsv")

# The columns after kind and cell; a name in NUM is a number in um, in INT a whole number.
COLS = {"spacing": ("X", "Y", "DX"), "contact": ("X", "Y"), "swap": ("DEV1", "DEV2"),
        "ports": ("PORT1", "PORT2"), "size": ("DEV", "KEY", "SIDE"),
        "cut": ("X0", "Y0", "X1", "Y1"), "lefpin": ("PIN", "K", "DX"),
        "lib": ("CORNER", "KEY", "INDEX")}
NUM = {"X", "Y", "DX", "X0", "Y0", "X1", "Y1"}
INT = {"K"}
Case = collections.namedtuple("Case", "where tag kind cell args")
# The size kind's factors, in units of the tolerance: one tenth of it past, one tenth inside.
SIDES = {"past+": 1.1, "past-": -1.1, "inside+": 0.9, "inside-": -0.9}


class Stale(kit.CheckError):
    """A case row that does not apply to today's cells (named with its file and line)."""


def read_cases(path):
    """The rows of a case file as Cases; a malformed row raises naming file:line."""
    cells = {e["name"] for e in kit.read_cell_list()}
    corners = [c["name"] for c in kit.read_corners()]
    out = []
    for where, t in kit.table_rows(path):
        if t[0] not in COLS:
            raise kit.CheckError(f"{where}: unknown kind '{t[0]}' (want one of {', '.join(COLS)})")
        kind, cols = t[0], COLS[t[0]]
        if len(t) != 2 + len(cols):
            raise kit.CheckError(f"{where}: want: {kind} CELL {' '.join(cols)} ({2 + len(cols)} columns, got {len(t)})")
        if t[1] not in cells:
            raise kit.CheckError(f"{where}: unknown cell '{t[1]}' (not in cells/cells.list)")
        args = {}
        for name, v in zip(cols, t[2:]):
            try:
                args[name] = float(v) if name in NUM else int(v) if name in INT else v
            except ValueError:
                raise kit.CheckError(f"{where}: bad number '{v}' for {name}") from None
        a = args
        for wrong, msg in ((kind in ("spacing", "lefpin") and a["DX"] == 0, "DX is 0 (nothing moves)"),
                           (kind == "swap" and a["DEV1"] == a["DEV2"], "DEV1 and DEV2 are one device"),
                           (kind == "ports" and a["PORT1"] == a["PORT2"], "PORT1 and PORT2 are one port"),
                           (kind == "size" and a["KEY"] not in ("w", "l"), "KEY is w or l"),
                           (kind == "size" and a["SIDE"] not in SIDES, f"SIDE is one of {', '.join(SIDES)}"),
                           (kind == "cut" and not (a["X0"] < a["X1"] and a["Y0"] < a["Y1"]), "want X0 < X1 and Y0 < Y1"),
                           (kind == "lefpin" and a["K"] < 1, "K counts from 1"),
                           (kind == "lib" and a["CORNER"] not in corners, f"CORNER is one of {', '.join(corners)}"),
                           (kind == "lib" and lib_index(a["INDEX"]) is False, "INDEX is -, J or I,J (from 0)")):
            if wrong:
                raise kit.CheckError(f"{where}: {msg}")
        out.append(Case(where, f"{kind}_{t[1]}_{where.rsplit(':', 1)[1]}", kind, t[1], args))
    return out


def py(*args):
    p = subprocess.run([sys.executable, *args], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout.strip().splitlines()[-1] if p.stdout.strip() else ""


def load(cell):
    return kit.read_layout(os.path.join(B, "drc", cell + ".gds"), cell)[0]


def flat_cell(ly, cell):
    """Flatten the cell itself (inside its context) so its shapes can be edited."""
    c = ly.cell(cell)
    c.flatten(True)
    return c


def dbu(ly, v, name):
    """A length in um as database units of ly; off the layout's grid is stale."""
    d = round(v / ly.dbu)
    if abs(d * ly.dbu - v) > ly.dbu * 1e-6:
        raise Stale(f"{name} {v:g} is off the layout's {ly.dbu:g} um grid")
    return d


def um(ly, d):
    """Database units of ly as um text for a case row."""
    return f"{d * ly.dbu:.3f}"


def write_gds(ly, path):
    tmp = path[:-len(".gds")] + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, path)


def write_text(path, text):
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def shape_at(ly, c, layer, name, x, y):
    """The one shape of layer in c that contains the point (x, y) um."""
    import klayout.db as db
    p = db.Point(dbu(ly, x, "X"), dbu(ly, y, "Y"))
    hit = [s for s in c.shapes(layer).each() if (s.is_polygon() or s.is_box() or s.is_path()) and s.polygon.inside(p)]
    if len(hit) != 1:
        raise Stale(f"{len(hit) or 'no'} {name} shape{'s' if len(hit) > 1 else ''} of {c.name} at ({x:g}, {y:g}) um"
                    + (" (want one)" if hit else ""))
    return hit[0]


# ------------------------------------------------------------------ damage kinds
# Each kind: apply(case, tag) damages a copy as the row says into files named tag.* (Stale
# when the row does not apply) and returns (what, check, argv of the check on the copy,
# the exit that means caught); pick(cell, rng) chooses a row for --pick (the columns after
# kind and cell).
def spacing_moved(c, m1, s, move, space):
    """The shape s moved by move in x must end closer than space to Metal1 not joined to it,
    without touching it; returns that distance."""
    import klayout.db as db
    moved = db.Region(s.polygon.moved(move, 0))
    others = db.Region([o.polygon for o in c.shapes(m1).each() if o != s]).merged().not_interacting(db.Region(s.polygon))
    if not moved.interacting(others).is_empty():
        raise Stale("the moved shape touches another Metal1 shape (a short, not a spacing fault)")
    close = moved.separation_check(others, space)
    if close.is_empty():
        raise Stale(f"the moved shape ends no closer than M1.b ({space / 1000:g} um) to another Metal1 shape")
    return min(ep.distance() for ep in close.each())


def spacing(case, tag):
    """Move one Metal1 shape of the cell sideways below M1.b from another net's."""
    ly = load(case.cell)
    c = flat_cell(ly, case.cell)
    m1 = ly.layer(*kit.kit_layers()["Metal1.drawing"])
    space = round(kit.rule_um("M1_b") / ly.dbu)
    s = shape_at(ly, c, m1, "Metal1", case.args["X"], case.args["Y"])
    box, move = s.bbox(), dbu(ly, case.args["DX"], "DX")
    gap = spacing_moved(c, m1, s, move, space)
    poly = s.polygon.moved(move, 0)
    c.shapes(m1).erase(s)
    c.shapes(m1).insert(poly)
    path = tag + ".gds"
    write_gds(ly, path)
    what = f"Metal1 {box} moved {move / 1000:+.3f} um, {gap / 1000:.3f} um from another"
    return what, [("drc M1.b", [os.path.join(HERE, "drc.py"), path, "--topcell", case.cell + "_ctx",
                                "--run-dir", tag + "_drc", "--expect", "M1.b"], 0)]


def pick_spacing(cell, rng):
    """The first shape in a shuffled order with a neighbour on one side farther than half
    of M1.b: moved to half of M1.b from it."""
    import klayout.db as db
    ly = load(cell)
    c = flat_cell(ly, cell)
    m1 = ly.layer(*kit.kit_layers()["Metal1.drawing"])
    space = round(kit.rule_um("M1_b") / ly.dbu)
    polys = [s for s in c.shapes(m1).each() if s.is_polygon() or s.is_box()]
    rng.shuffle(polys)
    for s in polys:
        box = s.bbox()
        others = db.Region([o.polygon for o in c.shapes(m1).each() if o != s])
        for dx in (1, -1):
            # Gap to the nearest shape on that side, along this shape's height.
            probe = db.Box(box.right, box.bottom, box.right + 3 * space, box.top) if dx > 0 else \
                db.Box(box.left - 3 * space, box.bottom, box.left, box.top)
            hit = others & db.Region(probe)
            if hit.is_empty():
                continue
            gap = (hit.bbox().left - box.right) if dx > 0 else (box.left - hit.bbox().right)
            if gap <= space // 2:
                continue
            move = (gap - space // 2) * dx
            try:
                spacing_moved(c, m1, s, move, space)
            except Stale:
                continue
            p = kit.inner_point(db.Region(s.polygon) - others)
            if p is None:
                continue
            return [um(ly, p.x), um(ly, p.y), um(ly, move)]
    raise kit.CheckError(f"{cell}: no Metal1 shape to move")


def gate_contact(ly, c, s):
    """Stale unless the Cont shape s is on GatPoly and the only Cont of that poly."""
    import klayout.db as db
    lay = kit.kit_layers()
    cont, poly = ly.layer(*lay["Cont.drawing"]), ly.layer(*lay["GatPoly.drawing"])
    on = db.Region(c.shapes(poly)).merged().interacting(db.Region(s.bbox()))
    p = s.bbox().center()
    if on.is_empty():
        raise Stale(f"the Cont at ({um(ly, p.x)}, {um(ly, p.y)}) um is on no GatPoly (not a gate contact)")
    rest = db.Region([o.bbox() for o in c.shapes(cont).each() if o != s])
    if not rest.interacting(on).is_empty():
        raise Stale(f"the Cont at ({um(ly, p.x)}, {um(ly, p.y)}) um is not the only contact of its GatPoly")


def contact(case, tag):
    """Delete one gate contact (a gate's only contact)."""
    ly = load(case.cell)
    c = flat_cell(ly, case.cell)
    cont = ly.layer(*kit.kit_layers()["Cont.drawing"])
    s = shape_at(ly, c, cont, "Cont", case.args["X"], case.args["Y"])
    gate_contact(ly, c, s)
    what = f"gate contact at {s.bbox().center()} removed"
    c.shapes(cont).erase(s)
    path = tag + ".gds"
    write_gds(ly, path)
    return what, [lvs_run(case.cell, tag, gds=path)]


def pick_contact(cell, rng):
    import klayout.db as db
    ly = load(cell)
    c = flat_cell(ly, cell)
    lay = kit.kit_layers()
    cont, poly = ly.layer(*lay["Cont.drawing"]), ly.layer(*lay["GatPoly.drawing"])
    polyr = db.Region(c.shapes(poly))
    ok = []
    for s in c.shapes(cont).each():
        try:
            if not (db.Region(s.bbox()) & polyr).is_empty():
                gate_contact(ly, c, s)
                ok.append(s)
        except Stale:
            pass
    if not ok:
        raise kit.CheckError(f"{cell}: no gate contact that is its poly's only one")
    p = rng.choice(ok).bbox().center()
    return [um(ly, p.x), um(ly, p.y)]


def lvs_run(cell, tag, gds=None, schematic=None, want=1):
    """(check, argv, wanted exit) of the kit's LVS (checks/lvs.py) on a damaged copy."""
    argv = [os.path.join(HERE, "lvs.py"), cell, "--run-dir", tag + "_lvs"]
    argv += ["--gds", gds] if gds else []
    argv += ["--schematic", schematic] if schematic else []
    return "lvs", argv, want


def pex_run(cell, tag, schematic, want=1):
    """(check, argv, wanted exit) of Magic and netgen (checks/pex.py) on a damaged schematic."""
    return "pex", [os.path.join(HERE, "pex.py"), cell, "--schematic", schematic, "--run-dir", tag + "_pex",
                   "--no-publish"], want


def devices(cell):
    """(schematic path, its lines, {device name: line index}) of the cell's subcircuit; the
    subckt line's index is under the key ".subckt"."""
    src = kit.family_file(kit.cell_entry(cell), ".spice")
    lines = open(src).read().splitlines()
    inside, devs = False, {}
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0].lower() == ".subckt":
            inside = t[1] == cell
            if inside:
                devs[".subckt"] = i
        elif t and t[0].lower().startswith(".ends"):
            inside = False
        elif inside and t and t[0].upper().startswith("X"):
            devs[t[0]] = i
    return src, lines, devs


def write_schematic(cell, lines, path):
    """Write a damaged copy of a schematic; it must still read as one."""
    write_text(path, "\n".join(lines) + "\n")
    if cell not in cdl.read_subckts(path):
        raise kit.CheckError(f"{path}: the damaged copy lost subcircuit {cell}")


def swap(case, tag):
    """Swap the gate nets of two devices of one model in a copy of the schematic."""
    src, lines, devs = devices(case.cell)
    names = (case.args["DEV1"], case.args["DEV2"])
    for n in names:
        if n not in devs or n == ".subckt":
            raise Stale(f"no device {n} in subcircuit {case.cell} of {kit.shown(src)}")
    a, b = devs[names[0]], devs[names[1]]
    ta, tb = lines[a].split(), lines[b].split()
    if ta[5] != tb[5]:
        raise Stale(f"{ta[0]} is a {ta[5]}, {tb[0]} a {tb[5]}: not one model")
    if ta[2] == tb[2]:
        raise Stale(f"{ta[0]} and {tb[0]} have one gate net {ta[2]}: a swap changes nothing")
    ta[2], tb[2] = tb[2], ta[2]
    lines[a], lines[b] = " ".join(ta), " ".join(tb)
    path = tag + ".spice"
    write_schematic(case.cell, lines, path)
    what = f"gates of {ta[0]} and {tb[0]} swapped ({tb[2]} <-> {ta[2]})"
    return what, [lvs_run(case.cell, tag, schematic=path)]


def pick_swap(cell, rng):
    """Two devices of one model with different gate nets."""
    _, lines, devs = devices(cell)
    idx = sorted(i for d, i in devs.items() if d != ".subckt")
    cands = []
    for a in idx:
        for b in idx:
            ta, tb = lines[a].split(), lines[b].split()
            if a < b and ta[5] == tb[5] and ta[2] != tb[2]:
                cands.append((ta[0], tb[0]))
    if not cands:
        raise kit.CheckError(f"{cell}: no two devices of one model with different gates")
    return list(rng.choice(cands))


def ports(case, tag):
    """Exchange two ports on the subckt line of a copy of the schematic."""
    src, lines, devs = devices(case.cell)
    t = lines[devs[".subckt"]].split()
    p1, p2 = case.args["PORT1"], case.args["PORT2"]
    for p in (p1, p2):
        if p not in t[2:]:
            raise Stale(f"no port {p} on the subckt line of {case.cell} in {kit.shown(src)}")
    t = [p2 if x == p1 else p1 if x == p2 else x for x in t]
    lines[devs[".subckt"]] = " ".join(t)
    path = tag + ".spice"
    write_schematic(case.cell, lines, path)
    return f"ports {p1} and {p2} exchanged on the subckt line ({' '.join(t[2:])})", \
        [lvs_run(case.cell, tag, schematic=path), pex_run(case.cell, tag, path)]


def pick_ports(cell, rng):
    """Two ports of the subckt line."""
    _, lines, devs = devices(cell)
    return rng.sample(lines[devs[".subckt"]].split()[2:], 2)


def size(case, tag):
    """Scale one device's W or L just past or just inside netgen's tolerance."""
    src, lines, devs = devices(case.cell)
    dev, key, side = case.args["DEV"], case.args["KEY"], case.args["SIDE"]
    t, k, tol = sized_device(case.cell, src, lines, devs, dev, key)
    old = kit.spice_number(t[k].partition("=")[2])
    new = old * (1 + SIDES[side] * tol)
    t[k] = f"{t[k].partition('=')[0]}={new * 1e6:.6g}u"
    lines[devs[dev]] = " ".join(t)
    path = tag + ".spice"
    write_schematic(case.cell, lines, path)
    what = f"{dev} {key} {old * 1e6:g}u -> {new * 1e6:.6g}u ({SIDES[side] * tol * 100:+.2g} %, netgen's tolerance " \
        f"{tol * 100:g} %)"
    if side.startswith("inside"):
        return what, [pex_run(case.cell, tag, path, want=0)]
    return what, [lvs_run(case.cell, tag, schematic=path), pex_run(case.cell, tag, path)]


def sized_device(cell, src, lines, devs, dev, key):
    """(tokens of device DEV's line, index of its KEY= token, netgen's relative tolerance of
    KEY for its model) of a schematic read by devices(); Stale when the device is missing, has
    no single KEY=, or has a parallel twin (netgen adds their W: a change would be diluted)."""
    if dev not in devs or dev == ".subckt":
        raise Stale(f"no device {dev} in subcircuit {cell} of {kit.shown(src)}")
    t = lines[devs[dev]].split()
    twins = [d for d, i in devs.items() if d not in (".subckt", dev) and twin(t, lines[i].split())]
    if twins:
        raise Stale(f"{dev} is in parallel with {twins[0]} (netgen adds their W: the damage would be diluted)")
    k = [i for i, p in enumerate(t) if p.partition("=")[0].lower() == key]
    if len(k) != 1:
        raise Stale(f"{dev} has no single {key}=")
    return t, k[0], pex.netgen_tolerance(t[5])[key]


def twin(a, b):
    """Device lines a and b of one model, one gate, and the same two channel nets: netgen's
    parallel merge joins them."""
    return a[5] == b[5] and a[2] == b[2] and {a[1], a[3]} == {b[1], b[3]} and a[4] == b[4]


def pick_size(cell, rng):
    """A device with no parallel twin, for each key and side (one row each)."""
    _, lines, devs = devices(cell)
    toks = {d: lines[i].split() for d, i in devs.items() if d != ".subckt"}
    ok = sorted(d for d, t in toks.items() if not any(twin(t, u) for e, u in toks.items() if e != d))
    if not ok:
        raise kit.CheckError(f"{cell}: every device has a parallel twin")
    return [[rng.choice(ok), key, side] for key in ("w", "l") for side in SIDES]


def device_nets(ly, cell):
    """Nets of the flattened cell that reach a device terminal (hold a contact), with
    conductors joined as the process joins them (diffusion split by gates, poly, contacts,
    Metal1, Via1, Metal2). A floating scrap of metal is not a net here."""
    import klayout.db as db
    lay = kit.kit_layers()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.cell(cell), []))
    L = {n: l2n.make_layer(ly.layer(*lay[n + ".drawing"]), n) for n in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    diff = L["Activ"] - L["GatPoly"]
    l2n.register(diff, "diff")
    for n in ("GatPoly", "Metal1", "Metal2"):
        l2n.connect(L[n])
    l2n.connect(diff)
    for a, b in (("Cont", "GatPoly"), ("Cont", "Metal1"), ("Via1", "Metal1"), ("Via1", "Metal2")):
        l2n.connect(L[a], L[b])
    l2n.connect(L["Cont"], diff)
    l2n.extract_netlist()
    n = sum(1 for net in l2n.netlist().circuit_by_name(cell).each_net() if not l2n.shapes_of_net(net, L["Cont"], True).is_empty())
    l2n._destroy()  # it holds the layout: release it before the layout is edited again
    return n


class Metal1:
    """The cell's merged Metal1 and the polygons that carry a port's label."""

    def __init__(self, cell):
        import klayout.db as db
        lay = kit.kit_layers()
        ports = set()
        for l in open(kit.family_file(kit.cell_entry(cell), ".spice")):
            t = l.split()
            if t and t[0].lower() == ".subckt" and t[1] == cell:
                ports = set(t[2:])
        self.ly = load(cell)
        self.c = flat_cell(self.ly, cell)
        self.cell = cell
        self.m1 = self.ly.layer(*lay["Metal1.drawing"])
        txt = self.ly.layer(*lay["Metal1.text"])
        labels = [(t.text.string, t.text.x, t.text.y) for t in self.c.shapes(txt).each()]
        self.base = db.Region(self.c.shapes(self.m1)).merged()
        self.port = {}
        for poly in self.base.each():
            for n, x, y in labels:
                if n in ports and poly.inside(db.Point(x, y)):
                    self.port.setdefault(n, db.Region()).insert(poly)
        self.nets0 = device_nets(self.ly, cell)

    def carve(self, box):
        """Carve box out of the Metal1 (in place); stale unless it splits a device net."""
        import klayout.db as db
        r = db.Region(box)
        if (self.base & r).is_empty():
            raise Stale(f"no Metal1 of {self.cell} in the carve box")
        for n, pr in sorted(self.port.items()):
            if not pr.interacting(r).is_empty():
                raise Stale(f"the carve box touches the metal of port {n} (not an inner net)")
        self.c.shapes(self.m1).clear()
        self.c.shapes(self.m1).insert(self.base - r)
        if device_nets(self.ly, self.cell) <= self.nets0:
            self.c.shapes(self.m1).clear()
            self.c.shapes(self.m1).insert(self.base)
            raise Stale(f"the carve splits no device net of {self.cell} (still joined another way)")


def cut(case, tag):
    """Break a Metal1 wire of an internal net: carve the box of the row out of its metal,
    which must make a device-connected net fall in two (checked by our own extraction,
    independent of the LVS under test)."""
    import klayout.db as db
    m = Metal1(case.cell)
    a = case.args
    box = db.Box(*(dbu(m.ly, a[k], k) for k in ("X0", "Y0", "X1", "Y1")))
    m.carve(box)
    path = tag + ".gds"
    write_gds(m.ly, path)
    return f"Metal1 {box} carved away", [lvs_run(case.cell, tag, gds=path)]


def pick_cut(cell, rng):
    """A gap of M1.b across the middle of one straight piece of an inner net's metal (the
    first in a shuffled order whose cut splits a net)."""
    import klayout.db as db
    m = Metal1(cell)
    gap = round(kit.rule_um("M1_b") / m.ly.dbu)
    ports = db.Region()
    for pr in m.port.values():
        ports += pr
    pieces = []
    for poly in m.base.each():
        if not ports.interacting(db.Region(poly)).is_empty():
            continue  # a port's metal is not an inner node
        for sh in db.Region(poly).decompose_convex().each():
            pieces.append(sh.bbox())
    rng.shuffle(pieces)
    for b in pieces:
        if max(b.width(), b.height()) < 3 * gap:
            continue
        mid = b.center()
        carve = db.Box(mid.x - gap // 2, b.bottom - 10, mid.x + gap // 2, b.top + 10) if b.width() > b.height() else \
            db.Box(b.left - 10, mid.y - gap // 2, b.right + 10, mid.y + gap // 2)
        try:
            m.carve(carve)
        except Stale:
            continue
        return [um(m.ly, carve.left), um(m.ly, carve.bottom), um(m.ly, carve.right), um(m.ly, carve.top)]
    raise kit.CheckError(f"{cell}: no wire whose cut splits a net")


def pin_rects(cell):
    """(LEF path, its lines, {signal pin: [line index of each RECT]}) of the cell's MACRO."""
    src = os.path.join(B, "views", "tuffslice_hv.lef")
    lines = open(src).read().splitlines()
    if f"MACRO {cell}" not in lines:
        raise Stale(f"no MACRO {cell} in {kit.shown(src)}")
    start = lines.index(f"MACRO {cell}")
    end = lines.index(f"END {cell}", start)
    rects, pin = {}, None
    for i in range(start, end):
        t = lines[i].split()
        if t[:1] == ["PIN"]:
            pin = t[1]
        elif t[:1] == ["OBS"]:
            pin = None
        elif t[:1] == ["RECT"] and pin not in (None, "VDD", "VSS"):
            rects.setdefault(pin, []).append(i)
    return src, lines, rects


def lefpin(case, tag):
    """Move one RECT of a signal pin of the cell's MACRO in x in a copy of the LEF."""
    src, lines, rects = pin_rects(case.cell)
    pin, k, dx = case.args["PIN"], case.args["K"], case.args["DX"]
    if pin not in rects:
        raise Stale(f"MACRO {case.cell} of {kit.shown(src)} has no signal pin {pin}")
    if k > len(rects[pin]):
        raise Stale(f"pin {pin} of MACRO {case.cell} has {len(rects[pin])} RECT, not {k}")
    i = rects[pin][k - 1]
    x0, y0, x1, y1 = map(float, lines[i].split()[1:5])
    lines[i] = re.sub(r"RECT .*;", f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;", lines[i])
    path = tag + ".lef"
    write_text(path, "\n".join(lines) + "\n")
    return f"pin {pin} rect {k} moved {dx:+g} um in x", \
        [("lef_pins", [os.path.join(HERE, "lef_pins.py"), path, "--cell", case.cell], 1)]


def pick_lefpin(cell, rng):
    """One RECT of a signal pin, moved 1 um."""
    _, _, rects = pin_rects(cell)
    flat = sorted((i, pin) for pin, ii in rects.items() for i in ii)
    if not flat:
        raise kit.CheckError(f"{cell}: no signal pin RECT in the LEF")
    i, pin = rng.choice(flat)
    return [pin, str(rects[pin].index(i) + 1), "1"]


def lib_index(text):
    """None ("-"), (j,) or (i, j) of an INDEX column; False when malformed."""
    if text == "-":
        return None
    t = text.split(",")
    if len(t) > 2 or not all(x.isdigit() for x in t):
        return False
    return tuple(int(x) for x in t)


def libnum(case, tag):
    """Halve one number of the cell in a copy of the corner's committed Liberty file."""
    sys.path.insert(0, os.path.join(kit.ROOT, "bench", "char"))
    import liberty
    a = case.args
    try:
        text, done = liberty.scaled_copy(liberty.committed_path(a["CORNER"]),
                                         [(case.cell, a["KEY"], lib_index(a["INDEX"]), 0.5)])
    except kit.CheckError as e:
        raise Stale(str(e)) from None
    (_, key, _, old, new), = done
    path = tag + ".lib"
    write_text(path, text)
    return f"{a['CORNER']} {key}[{a['INDEX']}] {old:g} -> {new:g}", \
        [("libchar", [os.path.join(HERE, "libchar.py"), "--lib", path, "--cell", case.cell, "--reuse",
                      "--work", tag + "_work", "--jobs", "1"], 1)]


# The entry types the picker damages: (name, test of a number key).
LIB_TYPES = (("delay", lambda k: k.startswith("timing/") and "/cell_" in k),
             ("transition", lambda k: k.startswith("timing/") and k.endswith("_transition")),
             ("energy", lambda k: k.startswith("power/")),
             ("hidden", lambda k: k.startswith("hidden/")),
             ("capacitance", lambda k: k.startswith("cap/")),
             ("leakage", lambda k: k.startswith("leak/")),
             ("constraint", lambda k: k.startswith("constraint/")),
             ("pulse", lambda k: k.startswith("mpw/")))
LIB_PLAN = "check"  # the plan of checks/libchar.py that make check runs (Makefile)


def pick_lib(entry, rng):
    """[cell, corner, key, index] of a number of the entry type, anywhere that make check's
    plan of checks/libchar.py re-simulates (every such cell, corner, key and table point
    alike), whose half lies beyond the check's limits (libchar.halving_caught: a value under
    twice its floor or margin is not)."""
    sys.path.insert(0, os.path.join(kit.ROOT, "bench", "char"))
    import cellspec
    import libchar
    import liberty
    lim = libchar.limits()
    test = dict(LIB_TYPES)[entry]
    specs = {c: cellspec.Spec(c) for c in cellspec.shipped_cells()}
    found = []
    for corner in [c["name"] for c in kit.read_corners()]:
        numbers = liberty.cell_numbers(liberty.load(liberty.committed_path(corner)), specs)
        for cell, num in sorted(numbers.items()):
            kinds = libchar.kinds_in(LIB_PLAN, cell, corner)
            for key in sorted(k for k in num if test(k) and libchar.key_kind(k) in kinds):
                found += [(cell, corner, key, ix) for ix, x in libchar.points(num[key])
                          if libchar.halving_caught(key, x, lim)]
    cell, corner, key, ix = rng.choice(found)
    return [cell, corner, liberty.key_text(key), liberty.index_text(ix)]


KINDS = {"spacing": (spacing, pick_spacing), "contact": (contact, pick_contact), "swap": (swap, pick_swap),
         "ports": (ports, pick_ports), "size": (size, pick_size),
         "cut": (cut, pick_cut), "lefpin": (lefpin, pick_lefpin), "lib": (libnum, pick_lib)}
# --pick only: the cells each kind damages, (single height, double height): asymmetric cells
# for `swap`, cells with an internal routed net for `cut`; for `ports` a cell whose devices
# tell its ports apart and one without devices (hvtap: only the port order can show the
# exchange); and the seed of its generator.
PICK_CELLS = {"spacing": ("hvcel2_x1", "hvdff_tg"), "contact": ("hvcel2_x1", "hvdff_tg"),
              "swap": ("hvcel2_x1", "hvdff_tg"), "ports": ("hvnor2_x1", "hvtap"), "size": ("hvnor2_x1",),
              "cut": ("hvbuf_x2", "hvdff_tg"), "lefpin": ("hvtinv_x1", "hvdff_tg"),
              "lib": tuple(name for name, _ in LIB_TYPES)}
PICK_SEED = 2026


def prepare(case):
    """Damage a copy as the row says: (case, what, [(check, argv, wanted exit)])."""
    try:
        return (case,) + KINDS[case.kind][0](case, case.tag)
    except Stale as e:
        raise kit.CheckError(f"{case.where}: {e}") from None


def run(job):
    """Run every check of a damaged copy; the row passes when each exits as wanted (1: the
    check fails on the copy, 0: it passes). One line per check."""
    case, what, checks = job
    ok = True
    for check, argv, want in checks:
        rc, line = py(*argv)
        good = rc == want
        ok &= good
        print(f"damage {case.kind:8s} {case.cell:10s} check {check:9s} {'caught' if want else 'passes'} "
              f"{'yes' if good else 'NO '}  ({case.where}: {what}; {line})", flush=True)
    return ok


def pick(job):
    """Rows of a case file: job = (kind, cell), for kind lib (kind, entry type)."""
    kind, what = job
    rng = random.Random(f"{PICK_SEED}/{kind}/{what}")
    if kind == "lib":
        return [[kind] + pick_lib(what, rng)]
    cols = KINDS[kind][1](what, rng)
    return [[kind, what] + c for c in (cols if isinstance(cols[0], list) else [cols])]


def write_picks(out, jobs, workers):
    head = ["# The damage suite's cases (checks/damage.py, whose docstring says what each kind does):",
            "# one row per damage run, kind and cell first; lengths in um in the cell's own coordinates.",
            f"# Picked by checks/damage.py --pick (seed {PICK_SEED}); pick again or edit when the cells change.",
            "#   spacing  CELL X Y DX           Metal1 shape containing (X, Y) moved DX in x",
            "#   contact  CELL X Y              gate contact containing (X, Y) removed",
            "#   swap     CELL DEV1 DEV2        gate nets of two devices swapped in the schematic",
            "#   ports    CELL PORT1 PORT2      two ports exchanged on the schematic's subckt line",
            "#   size     CELL DEV KEY SIDE     DEV's w or l just past (past+/-) or inside (inside+/-)",
            "#                                  netgen's tolerance (the kit's setup), in the schematic",
            "#   cut      CELL X0 Y0 X1 Y1      Metal1 in that box carved away",
            "#   lefpin   CELL PIN K DX         K-th RECT of PIN moved DX in x in the LEF",
            "#   lib      CELL CORNER KEY INDEX  that number of lib/tuffslice_hv_<CORNER>.lib halved",
            "#            (one row per entry type, anywhere that make check's libchar plan re-simulates)"]
    with ProcessPoolExecutor(max_workers=workers) as ex:
        rows = [r for rs in ex.map(pick, jobs) for r in rs]
    write_text(out, "\n".join(head + ["\t".join(r) for r in rows]) + "\n")
    print(f"damage suite: {len(rows)} cases picked (seed {PICK_SEED}) into {kit.shown(out)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=CASES, help="the case file (default tests/cases/damage/cells.tsv)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--kind", action="append", choices=sorted(KINDS), help="run only these kinds")
    ap.add_argument("--out", default=D, help="folder of the damaged copies (default build/damage, emptied first)")
    ap.add_argument("--apply-only", action="store_true", help="damage the copies as the rows say, run no check")
    ap.add_argument("--pick", metavar="OUT", help="write a freshly picked case file to OUT and stop")
    a = ap.parse_args()
    try:
        if a.pick:
            write_picks(a.pick, [(k, c) for k in a.kind or KINDS for c in PICK_CELLS[k]], a.jobs)
            return
        cases = [c for c in read_cases(a.cases) if not a.kind or c.kind in a.kind]
        if not cases:
            raise kit.CheckError(f"{kit.shown(a.cases)}: no case" + (f" of kind {', '.join(a.kind)}" if a.kind else ""))
        shutil.rmtree(a.out, ignore_errors=True)
        os.makedirs(a.out)
        cases = [c._replace(tag=os.path.join(a.out, c.tag)) for c in cases]
        print(f"damage suite: {len(cases)} cases from {kit.shown(a.cases)}", flush=True)
        # Separate processes: KLayout's Python module is not thread-safe. Every row is applied
        # first: a stale row stops the suite before any check runs.
        with ProcessPoolExecutor(max_workers=a.jobs) as ex:
            jobs = list(ex.map(prepare, cases))
            if a.apply_only:
                for case, what, *_ in jobs:
                    print(f"damage {case.kind:8s} {case.cell:10s} applied  ({case.where}: {what})")
                print(f"{len(jobs)} cases applied, no check run")
                return
            results = list(ex.map(run, jobs))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    ok = sum(results)
    print(f"{ok} passed, {len(results) - ok} failed")
    sys.exit(0 if ok == len(results) else 1)


if __name__ == "__main__":
    main()
