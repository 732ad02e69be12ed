#!/usr/bin/env python3
"""Pair spacing, measured on the GDS: for every node pair of a cell (cells/<family>/pairs,
"NODE_A NODE_B MIN_UM": two nodes that must not be upset together), the least distance
between the two nodes' drain diffusions, the half of the cell each lies in, and the least
distance between any two shapes of the two nets on one conducting layer.

    pair_spacing.py [CELL ...] [--gds FILE] [--pairs FILE] [--tsv FILE] [--self-test]
    pair_spacing.py --slice SLICE [--gds FILE] [--pairs FILE] [--tsv FILE] [--self-test]

With no CELL: every cell of cells/cells.list that has a non-empty pair list.
The layout is build/gds/CELL.gds (the cell alone), read with klayout.db independently of the
generator: nets are traced from the labels on Metal1 through Metal1, Cont, Via1, Metal2,
GatPoly and the diffusion (Activ minus GatPoly); a node's drain diffusion is every diffusion
region of its net. Halves: the two rows of a double-height cell (below / above the middle
rail), left / right of the middle of a single-height one.
A pair fails when either node has no diffusion, a node's diffusion lies in both halves, the
two nodes lie in the same half, or their drain diffusions are closer than MIN.
A pair whose two nets have no diffusion in the cell at all (a latch's clock pins CKA/CKB:
they only gate devices, so a drain distance is undefined) is judged on the devices the nets
gate instead: every gate (GatPoly over Activ) of the one net must lie in the half opposite to
every gate of the other, and the two nets' GatPoly shapes must be at least MIN apart. It
fails when either net gates no device. A pair with diffusion on one net only fails. The least
distance between all shapes of the two nets (same layer) is reported, not judged: a node's
wires must reach the gates it drives in the other half, so its metal cannot keep MIN.
A line "cross P Q" declares a pass device between a node P of one half and a node Q of the
other (the transmission gate between a flip-flop's latches, reports/topology.md section 6):
for the halves only, a diffusion region of P (Q) is exempt when every gate it borders has Q
(P), and only Q (P), on its other side; a region shared with any other device is not exempt.
Distances count all diffusion, exempt regions included. The line itself fails when no device
joins P and Q by source/drain, a node has only exempt diffusion, a node's non-exempt diffusion
lies in both halves, or P and Q are homed in one half. Exempt regions are reported per pair.
The same rule is the generator's (src/cells/pairs.cpp).
--tsv writes the figures (one row per pair) for reports/cells.md. --self-test first runs the
cases of tests/cases/pairs/ (each damaged one must fail for its stated reason, each passing
one pass; a case may damage the cell's recipe, judged on a layout generated from it).
Slice mode (--slice): the pairs of slices/<folder>/pairs ("NET_A NET_B MIN_UM", slice nets)
measured on the slice GDS (default build/slice/SLICE.gds, top cell SLICE; nothing else the
generator writes is read). Each net is traced from the top cell's own labels (Metal1.text or
Metal2.text, each on a shape of its own metal; the cells' labels name nothing) through
diffusion, GatPoly, Cont, Metal1, Via1 and Metal2 of the whole hierarchy (flattened in memory).
Judged: the least distance in the plane between ALL shapes of the two nets on all those
layers, across layers (a Metal2 wire of one net against the diffusion of the other counts),
with the layers and the place where it is reached. A pair fails below its minimum, or when a
net has no top-level label or its labels sit on no shape. --self-test (slice mode): the
synthetic cases of tests/cases/slice_pairs/ are measured exactly, build/slice/SLICE_nopair.gds
(routed without the pair constraint) must fail, the true list must pass and, for each pair,
a list with that pair's minimum at its measured distance plus one manufacturing grid step
(MANUFACTURINGGRID of the kit's tech LEF) must fail on that pair (slice_self_test).
Exit 0 pass, 1 a pair failed, 2 error. Progress: one line per pair, one verdict per cell.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CASES = os.path.join(kit.ROOT, "tests", "cases", "pairs")
CONDUCTORS = ("diff", "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing")


def read_pairs(path):
    """[(a, b, min_um, line)] of a pair list, in file order; a "cross P Q" line gives
    (P, Q, None, line). Absent file: none."""
    out = []
    if not os.path.exists(path):
        return out
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "cross":
            if len(t) != 3 or t[1] == t[2]:
                raise kit.CheckError(f"{path}:{n}: want: cross NODE_P NODE_Q (two different nodes)")
            out.append((t[1], t[2], None, n))
            continue
        try:
            if len(t) != 3 or float(t[2]) < 0:
                raise ValueError
            out.append((t[0], t[1], float(t[2]), n))
        except ValueError:
            raise kit.CheckError(f"{path}:{n}: want: NODE_A NODE_B MIN_SPACING_UM or cross NODE_P NODE_Q")
    return out


def pairs_file(cell):
    return os.path.join(os.path.dirname(kit.family_file(kit.cell_entry(cell), "")), "pairs")


TRACED = ("diff", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
CONNECT = (("diff", "Cont.drawing"), ("GatPoly.drawing", "Cont.drawing"), ("Cont.drawing", "Metal1.drawing"),
           ("Metal1.drawing", "Via1.drawing"), ("Via1.drawing", "Metal2.drawing"))


def trace_layers(ly, top, idx):
    """A flat LayoutToNetlist of everything below `top` with the conducting layers connected
    (diffusion = Activ minus GatPoly -- Cont -- GatPoly; Cont -- Metal1 -- Via1 -- Metal2),
    not yet extracted. `idx`: kit layer name -> layer index (None: absent). Returns (l2n,
    {TRACED name: Region})."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for n in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing"):
        regs[n] = l2n.make_layer(idx[n], n) if idx.get(n) is not None else l2n.make_layer(n)
    diff = regs["Activ.drawing"] - regs["GatPoly.drawing"]
    l2n.register(diff, "diff")
    layers = dict(regs, diff=diff)
    for n in TRACED:
        l2n.connect(layers[n])
    for a, b in CONNECT:
        l2n.connect(layers[a], layers[b])
    return l2n, layers


def net_shapes(gds, cell):
    """{net name: [{layer: Region}]} of the labelled nets, the cell's box (dbu), the dbu and
    the cell's whole diffusion (Activ minus GatPoly) and gates (GatPoly over Activ), merged."""
    import klayout.db as db
    ly, top = kit.read_layout(gds, cell)
    lay = kit.kit_layers()
    idx = {n: ly.find_layer(*lay[n]) for n in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
                                               "Metal1.text", "Via1.drawing", "Metal2.drawing", "prBoundary.drawing")}
    # A cell without Activ (a fill cell) simply has no diffusion and no gates.
    missing = [n for n in ("Metal1.drawing", "Metal1.text", "prBoundary.drawing") if idx[n] is None]
    if missing:
        raise kit.CheckError(f"{gds}: cell {cell} has no {', '.join(missing)}")
    l2n, layers = trace_layers(ly, top, idx)
    text = l2n.make_text_layer(idx["Metal1.text"], "Metal1.text")
    l2n.connect(layers["Metal1.drawing"], text)
    l2n.extract_netlist()
    activ = db.Region(top.begin_shapes_rec(idx["Activ.drawing"])) if idx["Activ.drawing"] is not None else db.Region()
    circ = l2n.netlist().circuit_by_name(cell)
    if circ is None:
        raise kit.CheckError(f"{gds}: extraction found no circuit {cell}")
    nets = {}
    for net in circ.each_net():
        if not net.name:
            continue
        d = {}
        for n in CONDUCTORS:
            d[n] = l2n.shapes_of_net(net, layers[n], True)
        d["gate"] = d["GatPoly.drawing"] & activ
        nets.setdefault(net.name, []).append(d)
    box = db.Region(top.begin_shapes_rec(idx["prBoundary.drawing"])).bbox()
    poly = db.Region(top.begin_shapes_rec(idx["GatPoly.drawing"])) if idx["GatPoly.drawing"] is not None else db.Region()
    return nets, box, ly.dbu, (activ - poly).merged(), (activ & poly).merged()


def seg_dist(a, b):
    """Least distance between two edges (klayout.db.Edge)."""
    if a.intersects(b):
        return 0.0
    return min(_pt_seg(b.p1, a), _pt_seg(b.p2, a), _pt_seg(a.p1, b), _pt_seg(a.p2, b))


def _pt_seg(p, e):
    x, y = p.x, p.y
    x1, y1, x2, y2 = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = x2 - x1, y2 - y1
    L = dx * dx + dy * dy
    t = 0.0 if L == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / L))
    qx, qy = x1 + t * dx, y1 + t * dy
    return ((x - qx) ** 2 + (y - qy) ** 2) ** 0.5


def region_dist(ra, rb):
    """Least distance (dbu) between two regions; 0 when they touch or overlap; None if one
    is empty."""
    if ra.is_empty() or rb.is_empty():
        return None
    if not (ra & rb).is_empty() or not ra.interacting(rb).is_empty():
        return 0.0
    best = None
    ea, eb = list(ra.edges().each()), list(rb.edges().each())
    for a in ea:
        for b in eb:
            d = seg_dist(a, b)
            if best is None or d < best:
                best = d
    return best


def borders(a, b):
    """Two polygons (klayout.db) share a stretch of edge; a corner alone does not count."""
    import klayout.db as db
    return not (db.Region(a).edges() & db.Region(b).edges()).is_empty()


class Diffusion:
    """The cell's diffusion regions (polygons of Activ minus GatPoly) with their net (None for
    an unlabelled net) and the gates (GatPoly over Activ) each region borders."""

    def __init__(self, nets, diff, gates):
        import klayout.db as db
        self.polys = list(diff.each())
        key = {self._key(p): i for i, p in enumerate(self.polys)}
        self.net = [None] * len(self.polys)
        for name, parts in nets.items():
            r = db.Region()
            for d in parts:
                r += d["diff"]
            for p in r.merged().each():
                i = key.get(self._key(p))
                if i is None:
                    raise kit.CheckError(f"diffusion of net {name} at {p.bbox()} is not a region of the cell's diffusion")
                self.net[i] = name
        self.sides = []  # per gate: the regions it borders
        self.channels = [[] for _ in self.polys]  # per region: the gates it borders
        for g in gates.each():
            near = diff.interacting(db.Region(g))
            side = [key[self._key(p)] for p in near.each() if borders(p, g)]
            for i in side:
                self.channels[i].append(len(self.sides))
            self.sides.append(side)

    @staticmethod
    def _key(p):
        b = p.bbox()
        return (b.left, b.bottom, b.right, b.top, p.area())

    def exempt(self, i, q):
        """Region i is only the terminal of devices to net q: it borders a gate, and every
        gate it borders has diffusion of q, and only of q, on its other side."""
        if not self.channels[i]:
            return False
        for g in self.channels[i]:
            others = [o for o in self.sides[g] if o != i]
            if not others or any(self.net[o] != q for o in others):
                return False
        return True

    def touches(self, i, q):
        return any(self.net[o] == q for g in self.channels[i] for o in self.sides[g] if o != i)

    def devices(self, p, q):
        return sum(1 for s in self.sides if any(self.net[i] == p for i in s) and any(self.net[i] == q for i in s))


def half_of(poly_box, box, rows):
    if rows > 1:
        return "A" if poly_box.center().y < box.center().y else "B"
    return "A" if poly_box.center().x < box.center().x else "B"


def measure(cell, gds=None, pairs=None):
    """[(a, b, min_um, half_a, half_b, drain_um, all_um, problem, measured_on, note)], one per
    line of the pair list; a cross line has min_um None and measured_on "cross"."""
    import klayout.db as db
    entry = kit.cell_entry(cell)
    gds = gds or os.path.join(kit.ROOT, "build", "gds", cell + ".gds")
    plist = read_pairs(pairs or pairs_file(cell))
    if not plist:
        return []
    nets, box, dbu, all_diff, all_gates = net_shapes(gds, cell)
    dif = Diffusion(nets, all_diff, all_gates)
    out = []
    for a, b, mn, _ in plist:
        for n in (a, b):
            if n not in nets:
                raise kit.CheckError(f"{gds}: node {n} of the pair list has no label in cell {cell}")
    # Exempt regions: for each cross line, the regions of P (Q) that are only terminals of
    # P-Q devices (judged for halves only; distances include them).
    exempt_by = [None] * len(dif.polys)
    crosses = [(a, b) for a, b, mn, _ in plist if mn is None]
    for a, b in crosses:
        for i, n in enumerate(dif.net):
            if exempt_by[i] is None and n in (a, b) and dif.exempt(i, b if n == a else a):
                exempt_by[i] = f"{a}-{b}"

    def merged(name, layer):
        r = db.Region()
        for d in nets.get(name, []):
            r += d[layer]
        return r.merged()

    def home(name):
        """The net's non-exempt diffusion, the note of its exempt regions, and how many of its
        regions touch a cross partner's device but are shared with another device."""
        r, counts, shared = db.Region(), {}, 0
        for i, n in enumerate(dif.net):
            if n != name:
                continue
            if exempt_by[i] is None:
                r.insert(dif.polys[i])
                shared += any(name in (x, y) and dif.touches(i, y if name == x else x) for x, y in crosses)
            else:
                counts[exempt_by[i]] = counts.get(exempt_by[i], 0) + 1
        note = "; ".join(f"{name}: {k} region{'s' if k > 1 else ''} exempt as terminal of cross {c}" for c, k in counts.items())
        return r, note, shared

    def shared_note(name, shared):
        return (f" ({name}: {shared} region{'s' if shared > 1 else ''} at a cross device shared with another device, "
                f"not exempt)") if shared else ""

    def halves(r):
        h = {half_of(p.bbox(), box, entry["rows"]) for p in r.each()}
        return "AB" if len(h) > 1 else h.pop()

    for a, b, mn, _ in plist:
        da, db_ = merged(a, "diff"), merged(b, "diff")
        (ka, note_a, sh_a), (kb, note_b, sh_b) = home(a), home(b)
        note = "; ".join(x for x in (note_a, note_b) if x)
        problem = ""
        ha = hb = "-"
        drain = allsh = None
        if mn is None:
            # A declared crossing, verified: a device between P and Q, each node homed (its
            # non-exempt diffusion) in one half, the two halves opposite.
            head = f"cross {a} {b}: "
            n_dev = dif.devices(a, b)
            if not ka.is_empty():
                ha = halves(ka)
            if not kb.is_empty():
                hb = halves(kb)
            drain = region_dist(da, db_) * dbu if not (da.is_empty() or db_.is_empty()) else None
            if not n_dev:
                problem = head + f"no device connects {a} and {b} by source/drain"
            elif ka.is_empty() or kb.is_empty():
                problem = head + f"node {a if ka.is_empty() else b} has only exempt diffusion (no home half)"
            elif "AB" in (ha, hb):
                problem = head + f"node {a if ha == 'AB' else b} has diffusion in both halves" + \
                    (shared_note(a, sh_a) if ha == "AB" else shared_note(b, sh_b))
            elif ha == hb:
                problem = head + f"{a} and {b} are in the same half ({ha}): nothing crosses"
            out.append((a, b, None, ha, hb, drain, None, problem, "cross", note or f"{n_dev} devices"))
            continue
        by_gate = da.is_empty() and db_.is_empty()
        what, dist_name = ("gates", "gate poly") if by_gate else ("diffusion", "drains")
        if by_gate:
            # Halves from the devices the nets gate (gate = GatPoly over Activ), distance
            # between all GatPoly of the two nets.
            ga, gb = merged(a, "gate"), merged(b, "gate")
            sa, sb = merged(a, "GatPoly.drawing"), merged(b, "GatPoly.drawing")
        else:
            # Halves from the non-exempt diffusion, distance between all of it.
            ga, gb, sa, sb = ka, kb, da, db_
        if by_gate and (ga.is_empty() or gb.is_empty()):
            problem = f"nodes {a} and {b} have no diffusion and {a if ga.is_empty() else b} gates no device"
        elif da.is_empty() != db_.is_empty():
            problem = f"node {a if da.is_empty() else b} has no diffusion (and {b if da.is_empty() else a} has)"
        elif ga.is_empty() or gb.is_empty():
            problem = f"node {a if ga.is_empty() else b} has only diffusion exempt by a cross line (no home half)"
        else:
            ha, hb = halves(ga), halves(gb)
            drain = region_dist(sa, sb) * dbu
            allsh = all_shapes([region_dist(merged(a, layer), merged(b, layer)) for layer in CONDUCTORS], dbu)
            if "AB" in (ha, hb):
                problem = f"node {a if ha == 'AB' else b} has {what} in both halves" + \
                    (shared_note(a, sh_a) if ha == "AB" else shared_note(b, sh_b))
            elif ha == hb:
                problem = f"{a} and {b} are in the same half ({ha}, {what})"
            elif pair_below(drain, mn):
                problem = f"{a} and {b} {dist_name} {drain:.3f} um apart, below {mn:g}"
        out.append((a, b, mn, ha, hb, drain, allsh, problem, dist_name, note))
    return out


def pair_below(dist, mn):
    """A pair's distance (um) below its minimum: the one comparison of both modes (1e-9 um
    absorbs the round-off of a distance computed from database units)."""
    return dist + 1e-9 < mn


def all_shapes(ds, dbu):
    """The least of the per-layer distances ds (dbu, None where a net has no shape on the
    layer), in um; None when no layer has both nets (the report's "all shapes" figure)."""
    ds = [d for d in ds if d is not None]
    return min(ds) * dbu if ds else None


def fmt(v):
    return "-" if v is None else f"{v:.3f}"


def check_cell(cell, gds=None, pairs=None, quiet=False):
    """Returns (ok, rows, verdict line)."""
    rows = measure(cell, gds, pairs)
    bad = [r for r in rows if r[7]]
    text = []
    for a, b, mn, ha, hb, drain, allsh, problem, dist_name, note in rows:
        if mn is None:
            text.append(f"cross {cell} {a}/{b}: halves {ha}/{hb} (non-exempt diffusion), drains {fmt(drain)} um: "
                        f"{problem or 'ok'} ({note})")
        else:
            text.append(f"pair {cell} {a}/{b}: halves {ha}/{hb}, {dist_name} {fmt(drain)} um (min {mn:g}), "
                        f"all shapes {fmt(allsh)} um: {problem or 'ok'}{f' ({note})' if note else ''}")
        if not quiet:
            print(text[-1], flush=True)
    return not bad, rows, cell_verdict(cell, rows), text


def cell_verdict(cell, rows):
    """The verdict line of a cell's rows (measure): FAIL naming every problem, or pass with the
    least margin (distance less minimum) over the pairs."""
    bad = [r for r in rows if r[7]]
    pairs_only = [r for r in rows if r[2] is not None]
    nc = len(rows) - len(pairs_only)
    if bad:
        return f"pairs {cell}: FAIL: " + "; ".join(r[7] for r in bad)
    margin = min((r[5] - r[2] for r in pairs_only), default=None)
    ng = sum(1 for r in rows if r[8] == "gate poly")
    return (f"pairs {cell}: pass ({len(pairs_only)} pairs{f', {ng} of them on gate poly' if ng else ''}"
            f"{f', {nc} cross line(s) verified' if nc else ''}, opposite halves, least margin {fmt(margin)} um)")


def read_case(path):
    """(cell, 'expect' or 'pass', TEXT, [(OLD, NEW)]) of a case: first line '# cell CELL expect
    TEXT' (must fail, TEXT in the verdict) or '# cell CELL pass TEXT' (must pass, TEXT in its
    per-pair output); lines '# recipe OLD => NEW' damage the cell's recipe (the case is then
    judged on a layout generated from the damaged recipe)."""
    lines = open(path).read().splitlines()
    head = lines[0].split() if lines else []
    if len(head) < 5 or head[:2] != ["#", "cell"] or head[3] not in ("expect", "pass"):
        raise kit.CheckError(f"{path}:1: want: # cell CELL expect TEXT, or # cell CELL pass TEXT")
    edits = []
    for n, l in enumerate(lines[1:], 2):
        if l.startswith("# recipe "):
            old, sep, new = l[len("# recipe "):].partition(" => ")
            if not sep or not old:
                raise kit.CheckError(f"{path}:{n}: want: # recipe OLD => NEW")
            edits.append((old, new))
    return head[2], head[3], " ".join(head[4:]), edits


def damaged_layout(cell, edits, tmp):
    """Generate CELL from a copy of the sources with its recipe damaged (each OLD text, which
    must occur, replaced by NEW) and no pair list (the generator would refuse the layout: this
    check must judge it itself). Returns the GDS path."""
    import shutil
    import subprocess
    gen = os.path.join(kit.ROOT, "build", "cmake", "tuffgen")
    if not os.path.exists(gen):
        raise kit.CheckError(f"generator missing: {gen} (run make first)")
    for d in ("cells", "tech"):
        shutil.copytree(os.path.join(kit.ROOT, d), os.path.join(tmp, d))
    entry = kit.cell_entry(cell)
    fam = os.path.join(tmp, "cells", entry["family"])
    recipe = os.path.join(fam, entry["family"] + ".recipe")
    text = open(recipe).read()
    for old, new in edits:
        if old not in text:
            raise kit.CheckError(f"damaged recipe of {cell}: '{old}' not in {recipe} (the real recipe changed: update the case)")
        text = text.replace(old, new)
    open(recipe, "w").write(text)
    open(os.path.join(fam, "pairs"), "w").close()
    r = subprocess.run([gen, "--root", tmp, "--out", os.path.join(tmp, "build"), cell], capture_output=True, text=True)
    if r.returncode:
        raise kit.CheckError(f"damaged recipe of {cell}: generator failed: {r.stderr.strip()}")
    return os.path.join(tmp, "build", "gds", cell + ".gds")


def self_test():
    """Each case of tests/cases/pairs/ (read_case) must fail with TEXT in its verdict, or
    pass with TEXT in its per-pair output."""
    import glob
    import tempfile
    cases = sorted(glob.glob(os.path.join(CASES, "*.pairs")))
    if not cases:
        raise kit.CheckError(f"no self-test cases in {CASES}")
    caught = 0
    for path in cases:
        cell, kind, want, edits = read_case(path)
        with tempfile.TemporaryDirectory() as tmp:
            gds = damaged_layout(cell, edits, tmp) if edits else None
            ok, _, line, text = check_cell(cell, gds=gds, pairs=path, quiet=True)
        if kind == "expect":
            hit = not ok and want in line
            word = "caught" if hit else "MISSED"
        else:
            hit = ok and any(want in t for t in text)
            word = "passed" if hit else "WRONG"
            line += "; " + "; ".join(t for t in text if want in t)
        caught += hit
        print(f"self-test {os.path.basename(path)}: {word} ({line})", flush=True)
    return caught == len(cases), len(cases)


# ------------------------------------------------------------------ slice mode
SLICE_CASES = os.path.join(kit.ROOT, "tests", "cases", "slice_pairs")
LABELS = (("Metal1.text", "Metal1.drawing"), ("Metal2.text", "Metal2.drawing"))


def top_labels(gds, top_name):
    """Read a layout and trace it: (layout, l2n, {TRACED layer: Region}, [(text, label layer,
    Point)] of the top cell's own labels on Metal1.text / Metal2.text, dbu)."""
    import klayout.db as db
    ly, top = kit.read_layout(gds, top_name)
    lay = kit.kit_layers()
    names = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing")
    idx = {n: ly.find_layer(*lay[n]) for n in names + tuple(t for t, _ in LABELS)}
    labels = []
    for tl, _ in LABELS:
        if idx[tl] is None:
            continue
        for sh in top.shapes(idx[tl]).each():
            if sh.is_text():
                t = sh.text
                labels.append((t.string, tl, db.Point(t.trans.disp.x, t.trans.disp.y)))
    # The top cell's own labels are read above; the copy in memory is then flattened so that
    # every net is one net of the top circuit, in top coordinates (the cells' labels are not
    # traced: they name nothing here).
    top.flatten(True)
    l2n, layers = trace_layers(ly, top, idx)
    l2n.extract_netlist()
    return ly, l2n, layers, labels, ly.dbu


def slice_net_shapes(l2n, layers, labels, want):
    """{net name: (Region of all its shapes on every traced layer, merged in the plane,
    {layer: Region}, note)} for each name of `want`, traced from the top-level labels of that
    name (each label probes the net of the shape it sits on, on its own layer: Metal1.text on
    Metal1, Metal2.text on Metal2). A name without a label is absent from the result; a
    label on no shape gives an empty region and says so in the note."""
    import klayout.db as db
    out = {}
    for name in want:
        mine = [(tl, p) for t, tl, p in labels if t == name]
        if not mine:
            continue
        per, notes, nets = {n: db.Region() for n in TRACED}, [], []
        for tl, p in mine:
            metal = dict(LABELS)[tl]
            net = l2n.probe_net(layers[metal], p)
            if net is None:
                notes.append(f"label {name} at ({p.x / 1000:g}, {p.y / 1000:g}) on {tl} sits on no {metal} shape")
                continue
            if any(net.cluster_id == n.cluster_id for n in nets):
                continue
            nets.append(net)
            for n in TRACED:
                per[n] += l2n.shapes_of_net(net, layers[n], True)
        if len(nets) > 1:
            notes.append(f"{name}: {len(nets)} unconnected nets carry the label (all their shapes count)")
        allr = db.Region()
        for n in TRACED:
            per[n].merge()
            allr += per[n]
        out[name] = (allr.merged(), per, "; ".join(notes))
    return out


def _poly_dist(pa, pb):
    """(least distance (dbu) between two polygons, 0 when they touch or overlap; a point of pa
    where it is reached)."""
    import klayout.db as db
    common = db.Region(pa) & db.Region(pb)
    if not common.is_empty():
        return 0.0, common.bbox().center()
    # apart or touching: touching edges meet, and seg_dist gives them 0
    best, where = None, None
    for a in pa.each_edge():
        for b in pb.each_edge():
            d = seg_dist(a, b)
            if best is None or d < best:
                best, where = d, _near_point(a, b)
    return best, where


def _near_point(a, b):
    """The point of edge a nearest to edge b (for the report)."""
    import klayout.db as db
    cands = [(_pt_seg(a.p1, b), a.p1), (_pt_seg(a.p2, b), a.p2)]
    for p in (b.p1, b.p2):
        x1, y1, x2, y2 = a.p1.x, a.p1.y, a.p2.x, a.p2.y
        dx, dy = x2 - x1, y2 - y1
        L = dx * dx + dy * dy
        t = 0.0 if L == 0 else max(0.0, min(1.0, ((p.x - x1) * dx + (p.y - y1) * dy) / L))
        q = db.Point(round(x1 + t * dx), round(y1 + t * dy))
        cands.append((((p.x - x1 - t * dx) ** 2 + (p.y - y1 - t * dy) ** 2) ** 0.5, q))
    return min(cands, key=lambda c: c[0])[1]


def _box_gap(a, b):
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return (dx * dx + dy * dy) ** 0.5


def plane_dist(ra, rb, where=False):
    """Least distance (dbu) between two regions in the plane, exact (the same edge-to-edge
    measure as region_dist), polygon pairs visited in the order of their bounding-box gap
    and left off once that gap exceeds the best distance found. None if one is empty. With
    where: (distance, a point of ra where it is reached)."""
    pa, pb = list(ra.each()), list(rb.each())
    if not pa or not pb:
        return (None, None) if where else None
    cand = sorted((_box_gap(a.bbox(), b.bbox()), i, j) for i, a in enumerate(pa) for j, b in enumerate(pb))
    best, at = None, None
    for gap, i, j in cand:
        if best is not None and gap > best:
            break
        d, p = _poly_dist(pa[i], pb[j])
        if best is None or d < best:
            best, at = d, p
            if best == 0:
                break
    return (best, at) if where else best


def measure_slice(gds, top, plist):
    """[(a, b, min_um, dist_um, closest, problem)] for each pair (a, b, min_um, line) of plist."""
    _, l2n, layers, labels, dbu = top_labels(gds, top)
    want = sorted({n for a, b, _, _ in plist for n in (a, b)})
    nets = slice_net_shapes(l2n, layers, labels, want)
    rows = []
    for a, b, mn, _ in plist:
        problem, dist, closest = "", None, "-"
        for n in (a, b):
            if n not in nets:
                problem = f"{a}/{b}: net {n} has no top-level label in {top}"
            elif nets[n][0].is_empty():
                problem = f"{a}/{b}: net {n} has no shapes ({nets[n][2] or 'its label is on no shape'})"
            if problem:
                break
        if not problem:
            d, at = plane_dist(nets[a][0], nets[b][0], where=True)
            dist = d * dbu
            # which layers come closest: every layer pair at the least distance
            near = []
            for la in TRACED:
                for lb in TRACED:
                    ra, rb = nets[a][1][la], nets[b][1][lb]
                    if ra.is_empty() or rb.is_empty():
                        continue
                    x = plane_dist(ra, rb)
                    if x is not None and abs(x - d) < 1e-6:
                        near.append(f"{la.split('.')[0]}/{lb.split('.')[0]}")
            closest = ",".join(near) + f" at ({at.x * dbu:.3f}, {at.y * dbu:.3f})"
            if pair_below(dist, mn):
                problem = f"{a}/{b} {dist:.3f} um apart ({closest}), below {mn:g}"
        rows.append((a, b, mn, dist, closest, problem))
    return rows, {n: v[2] for n, v in nets.items() if v[2]}


def check_slice(name, gds=None, pairs=None, top=None, quiet=False):
    """Returns (ok, rows, verdict line, per-pair text)."""
    import slices
    slices.slice_entry(name)
    gds = gds or slices.gds(name)
    pairs = pairs or slices.slice_file(name, "pairs")
    return _judge(name, top or name, gds, pairs, quiet)


def _judge(label, top, gds, pairs, quiet):
    plist = read_pairs(pairs)
    if not plist:
        raise kit.CheckError(f"{pairs}: no pairs")
    if any(mn is None for _, _, mn, _ in plist):
        raise kit.CheckError(f"{pairs}: cross lines are for cells, not slices")
    rows, notes = measure_slice(gds, top, plist)
    text = []
    for a, b, mn, dist, closest, problem in rows:
        text.append(f"pair {label} {a}/{b}: all shapes {fmt(dist)} um apart in the plane (closest layers "
                    f"{closest}), min {mn:g}: {problem or 'ok'}")
        if not quiet:
            print(text[-1], flush=True)
    for n, note in notes.items():
        text.append(f"note {label} {n}: {note}")
        if not quiet:
            print(text[-1], flush=True)
    bad = [r for r in rows if r[5]]
    return not bad, rows, slice_verdict(label, rows), text


def slice_verdict(label, rows):
    """The verdict line of a slice's rows (measure_slice): FAIL naming every problem, or pass
    with the least margin (distance less minimum) over the pairs."""
    bad = [r for r in rows if r[5]]
    if bad:
        return f"pairs {label}: FAIL: " + "; ".join(r[5] for r in bad)
    margin = min(r[3] - r[2] for r in rows)
    return f"pairs {label}: pass ({len(rows)} pairs, every shape of the two nets, least margin {margin:.3f} um)"


def manufacturing_grid():
    """MANUFACTURINGGRID (um) of the kit's tech LEF."""
    path = kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].replace(";", " ").split()
        if t and t[0] == "MANUFACTURINGGRID":
            try:
                return float(t[1])
            except (IndexError, ValueError):
                raise kit.CheckError(f"{path}:{n}: unreadable MANUFACTURINGGRID")
    raise kit.CheckError(f"{path}: no MANUFACTURINGGRID")


def read_slice_case(path):
    """A synthetic case of tests/cases/slice_pairs/: (top, pair (a, b), exact distance um,
    [(min_um, 'pass'|'fail', TEXT)]); its geometry is drawn by tests/slice/draw_pairs.py."""
    top, pair, dist, checks = None, None, None, []
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        try:
            if t[0] == "top":
                top = t[1]
            elif t[0] == "pair":
                pair = (t[1], t[2])
            elif t[0] == "distance":
                dist = None if t[1] == "-" else float(t[1])
            elif t[0] == "check":
                if t[2] not in ("pass", "fail"):
                    raise ValueError
                checks.append((float(t[1]), t[2], " ".join(t[3:])))
            elif t[0] not in ("box", "label", "place"):
                raise ValueError
        except (IndexError, ValueError):
            raise kit.CheckError(f"{path}:{n}: want: top NAME | pair A B | distance UM|- | "
                                 f"check MIN pass|fail [TEXT] | box | label | place")
    if not (top and pair and checks) or (dist is None and any(k == "pass" for _, k, _ in checks)):
        raise kit.CheckError(f"{path}: a case wants top, pair, distance and at least one check")
    return top, pair, dist, checks


def slice_self_test(name, gds, pairs):
    """The slice mode must be able to fail: (a) the slice routed without the pair constraint
    (build/slice/<name>_nopair.gds) fails; (b) the true pair list passes and a copy with one
    pair's minimum raised to its measured distance plus one manufacturing grid step (kit tech
    LEF) fails (each pair in turn, written to build/slice/<name>/pairs/); (c) each synthetic
    case of tests/cases/slice_pairs/ (drawn into build/slice/<name>/pairs/cases/ by
    tests/slice/draw_pairs.py) measures its stated distance exactly and passes or fails each
    of its minima as stated. Returns (ok, summary)."""
    import slices
    ok_all, parts = synthetic_cases(slices.run_dir(name, "pairs", "cases"))
    parts = [parts]
    # (a) the slice without the pair constraint
    nopair = slices.gds(name, "_nopair")
    ok, _, line, _ = check_slice(name, nopair, pairs, quiet=True)
    caught = not ok
    ok_all &= caught
    print(f"self-test {name} _nopair: {'caught' if caught else 'MISSED'} ({line})", flush=True)
    parts.append("_nopair " + ("caught" if caught else "MISSED"))
    # (b) the true list passes; each pair raised by one grid step fails
    grid = manufacturing_grid()
    ok, rows, line, _ = check_slice(name, gds, pairs, quiet=True)
    ok_all &= ok
    print(f"self-test {name} true list: {'passed' if ok else 'FAILED'} ({line})", flush=True)
    d = slices.run_dir(name, "pairs")
    os.makedirs(d, exist_ok=True)
    tight = 0
    for i, (a, b, mn, dist, _, _) in enumerate(rows):
        if dist is None:
            continue
        pf = os.path.join(d, f"tight_{a}_{b}.pairs")
        with open(pf + ".tmp", "w") as f:
            f.write(f"# {name}: the pair list with {a}/{b}'s minimum at its measured distance {dist:.3f} um "
                    f"+ one manufacturing grid step ({grid:g} um)\n")
            for j, (x, y, m, _, _, _) in enumerate(rows):
                f.write(f"{x} {y} {round(dist + grid, 6) if j == i else m:g}\n")
        os.replace(pf + ".tmp", pf)
        _, rows_t, _, _ = check_slice(name, gds, pf, quiet=True)
        why = rows_t[i][5]
        hit = bool(why) and "below" in why
        tight += hit
        print(f"self-test {name} {a}/{b} min {dist + grid:.3f}: {'caught: ' + why if hit else 'MISSED'}", flush=True)
    ok_all &= tight == len(rows)
    parts.append(f"{tight}/{len(rows)} pairs raised by one grid step ({grid:g} um) caught")
    return ok_all, ", ".join(parts)


def synthetic_cases(out=None):
    """Each case of tests/cases/slice_pairs/, drawn into `out` (default
    build/tests/slice_pairs/) by tests/slice/draw_pairs.py: the stated distance measured
    exactly, each minimum passed or failed as stated. Returns (ok, summary)."""
    import glob
    sys.path.insert(0, os.path.join(kit.ROOT, "tests", "slice"))
    import draw_pairs
    cases = sorted(glob.glob(os.path.join(SLICE_CASES, "*.case")))
    if not cases:
        raise kit.CheckError(f"no synthetic cases in {SLICE_CASES}")
    out = out or os.path.join(kit.ROOT, "build", "tests", "slice_pairs")
    os.makedirs(out, exist_ok=True)
    good = 0
    for path in cases:
        top, (a, b), dist, checks = read_slice_case(path)
        base = os.path.join(out, os.path.splitext(os.path.basename(path))[0])
        draw_pairs.draw(path, base + ".gds")
        fine = True
        for k, (mn, want, text) in enumerate(checks):
            pf = f"{base}.{k}.pairs"
            with open(pf, "w") as f:
                f.write(f"{a} {b} {mn:g}\n")
            ok, rows, line, _ = _judge(os.path.basename(base), top, base + ".gds", pf, True)
            got = rows[0][3]
            exact = dist is None and got is None or (dist is not None and got is not None and abs(got - dist) < 1e-9)
            hit = exact and (ok if want == "pass" else (not ok and text in line))
            fine &= hit
            print(f"self-test {os.path.basename(path)} min {mn:g}: {'as stated' if hit else 'WRONG'} "
                  f"(measured {fmt(got)} um, stated {fmt(dist)}; want {want}{' ' + text if text else ''}: {line})",
                  flush=True)
        good += fine
    return good == len(cases), f"{good}/{len(cases)} synthetic cases exact"


def slice_main(a):
    import slices
    slices.slice_entry(a.slice)
    gds = a.gds or slices.gds(a.slice)
    pairs = a.pairs or slices.slice_file(a.slice, "pairs")
    summary = ""
    ok_self = True
    if a.self_test:
        ok_self, summary = slice_self_test(a.slice, gds, pairs)
    ok, rows, line, _ = check_slice(a.slice, gds, pairs)
    if a.tsv:
        with open(a.tsv + ".tmp", "w") as f:
            f.write("# slice\tnet_a\tnet_b\tmin_um\tdistance_um\tclosest_layers\tverdict\n")
            for x, y, mn, dist, closest, problem in rows:
                f.write(f"{a.slice}\t{x}\t{y}\t{mn:g}\t{fmt(dist)}\t{closest}\t{problem or 'ok'}\n")
        os.replace(a.tsv + ".tmp", a.tsv)
    if a.self_test:
        line += f"; self-test {'pass' if ok_self else 'FAIL'} ({summary})"
    print(line)
    return ok and ok_self


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds")
    ap.add_argument("--pairs")
    ap.add_argument("--tsv")
    ap.add_argument("--self-test", action="store_true")
    ap.add_argument("--slice")
    a = ap.parse_args()
    if a.slice:
        if a.cells:
            ap.error("--slice takes no CELL")
        try:
            ok = slice_main(a)
        except (kit.CheckError, OSError) as e:
            kit.die(str(e))
        sys.exit(0 if ok else 1)
    try:
        if (a.gds or a.pairs) and len(a.cells) != 1:
            raise kit.CheckError("--gds and --pairs take one cell")
        cells = a.cells or [e["name"] for e in kit.read_cell_list() if read_pairs(pairs_file(e["name"]))]
        for c in cells:
            kit.cell_entry(c)
        ok_all = True
        if a.self_test:
            ok, n = self_test()
            if not ok:
                print(f"pairs self-test: FAIL (a damaged case of {CASES} was not caught)")
                sys.exit(1)
        table = []
        for c in cells:
            ok, rows, line, _ = check_cell(c, a.gds, a.pairs)
            ok_all &= ok
            print(line, flush=True)
            table += [(c,) + r for r in rows]
        if a.tsv:
            with open(a.tsv + ".tmp", "w") as f:
                f.write("# cell\tnode_a\tnode_b\tmin_um\thalf_a\thalf_b\tdrain_um\tall_shapes_um\tproblem\tmeasured_on\n")
                for c, x, y, mn, ha, hb, drain, allsh, problem, dist_name, note in table:
                    verdict = (problem or "ok") + (f" ({note})" if note else "")
                    f.write(f"{c}\t{x}\t{y}\t{'-' if mn is None else f'{mn:g}'}\t{ha}\t{hb}\t{fmt(drain)}\t{fmt(allsh)}"
                            f"\t{verdict}\t{dist_name}\n")
            os.replace(a.tsv + ".tmp", a.tsv)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"pairs: {'pass' if ok_all else 'FAIL'} ({len(cells)} cells"
          f"{', self-test ' + str(n) + ' cases (damaged caught, passing passed)' if a.self_test else ''})")
    sys.exit(0 if ok_all else 1)


if __name__ == "__main__":
    main()
