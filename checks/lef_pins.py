#!/usr/bin/env python3
"""LEF against GDS: every pin rectangle of every MACRO in the LEF must lie on metal of the
same net in the cell's GDS (the net found from the GDS's own pin label), no OBS rectangle
may overlap metal (Metal1, Via1, Metal2) of a pin's own net (that metal belongs to the PIN:
as a blockage it hides the pin's landing spots from the router, DRT-0073 on hvdff_tg D),
and every cell's size must match its GDS boundary. Every signal pin must be reachable by a
router: it has Metal2 of its own, or a Via1 of the kit's tech LEF (each DEFAULT Via1 single
cut) fits on its Metal1 with the via's Metal1 and Metal2 pads inside the cell and at the
kit's spacing (M1.b, Mn.b, V1.b, sg13g2_tech_default.json) from every other net's metal and
cut in the LEF (DRT-0073 No access point for hvseila_imp CKAN, reports/block.md).

    lef_pins.py LEF [--gds-dir DIR] [--cell NAME] [--self-test]

--self-test first proves on damaged copies of the LEF (in a temp dir) that the check
fails: a signal pin's PORT rectangle copied into OBS, a Via1 of a pin's own net (from
the GDS) added to OBS, and a Metal2 OBS strip over the whole cell added to a cell whose
signal pins are only Metal1.
The LEF is read strictly (read_lef_library, the one reader of our LEF: flow/check_cells.py,
bench/char/cellspec.py and checks/slice_report.py use it too): a file cut short or a
malformed statement stops with one line naming the file and line.
Exit 0 when all holds, 1 otherwise, 2 on error.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BLOCK_WORDS = ("END", "MACRO", "PIN", "PORT", "OBS")  # never inside a statement: a ';' is missing
NAMED_BLOCKS = ("SITE", "LAYER", "VIA", "VIARULE")  # closed by END <name>
KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING")  # closed by END <keyword>


def lef_tokens(path):
    """[(token, line)] of a LEF file: '#' starts a comment, a quoted string is one token."""
    out = []
    for n, line in enumerate(open(path), 1):
        for m in re.finditer(r'"[^"]*"|#.*|[^\s"#]+', line):
            if m.group().startswith("#"):
                break
            out.append((m.group(), n))
    return out


def read_lef_library(path):
    """The sites and macros of a LEF file, read strictly: every SITE, MACRO, PIN, PORT and
    OBS closed, END LIBRARY present, every statement ended by ';', SIZE and RECT with the
    right count of numbers. {'sites': {name: (w, h)}, 'macros': {name: {'size': (w, h),
    'symmetry': [...], 'pins': {pin: [(layer, x0, y0, x1, y1)]}, 'obs': [...], 'line': n}}}.
    Errors name the file and line."""
    toks = lef_tokens(path)
    pos = [0]

    def err(n, msg):
        raise kit.CheckError(f"{path}:{n}: {msg}")

    def take(inside, n):
        """The next token and its line; at the end of the file an error naming the open block."""
        if pos[0] >= len(toks):
            err(n, f"the file ends inside {inside}")
        pos[0] += 1
        return toks[pos[0] - 1]

    def statement(kw, n):
        """The words of a statement up to its ';' (its keyword kw already taken at line n)."""
        words = []
        while True:
            t, m = take(f"the {kw} statement (no ';')", n)
            if t == ";":
                return words
            if t in BLOCK_WORDS:
                err(n, f"the {kw} statement has no ';' (line {m} goes on with {t})")
            words.append(t)

    def numbers(kw, words, count, n):
        if len(words) != count or not all(NUMBER.match(w) for w in words):
            err(n, f"{kw} wants {count} numbers, got '{' '.join(words)}'")
        return [float(w) for w in words]

    def size(words, n):
        if len(words) != 3 or words[1] != "BY":
            err(n, f"SIZE wants 'W BY H', got '{' '.join(words)}'")
        return tuple(numbers("SIZE", [words[0], words[2]], 2, n))

    def body(inside, n, name, on):
        """Statements up to the block's END (END <name>, or a bare END when name is None);
        on(keyword, line) handles a keyword and returns True, else it is read as a statement."""
        while True:
            t, m = take(inside, n)
            if t == "END":
                if name is not None:
                    u, k = take(inside, n)
                    if u != name:
                        err(k, f"END {u} where {inside.split(' (')[0]} (line {n}) should end")
                return
            if not on(t, m):
                statement(t, m)

    def geometry(inside, n, rects):
        """LAYER and RECT statements of a PORT or OBS."""
        layer = [None]

        def on(t, m):
            if t == "LAYER":
                words = statement(t, m)
                if not words:
                    err(m, "LAYER without a name")
                layer[0] = words[0]
            elif t == "RECT":
                words = statement(t, m)
                if layer[0] is None:
                    err(m, "RECT before any LAYER")
                if words[:1] == ["MASK"]:
                    words = words[2:]
                rects.append((layer[0], *numbers("RECT", words, 4, m)))
            elif t in ("POLYGON", "VIA", "PATH"):
                err(m, f"{t} in {inside.split(' (')[0]}: this reader takes RECT shapes only")
            else:
                return False
            return True
        body(inside, n, None, on)

    def macro(name, n):
        mac = {"size": None, "symmetry": [], "pins": {}, "obs": [], "line": n}

        def on(t, m):
            if t == "PIN":
                pin, _ = take(f"MACRO {name} (no END {name})", n)
                if pin in mac["pins"]:
                    err(m, f"PIN {pin} given twice in MACRO {name}")
                rects = mac["pins"][pin] = []

                def port(u, k):
                    if u != "PORT":
                        return False
                    geometry(f"a PORT of PIN {pin} (no END)", k, rects)
                    return True
                body(f"PIN {pin} of MACRO {name} (no END {pin})", m, pin, port)
            elif t == "OBS":
                geometry(f"the OBS of MACRO {name} (no END)", m, mac["obs"])
            elif t == "SIZE":
                mac["size"] = size(statement(t, m), m)
            elif t == "SYMMETRY":
                mac["symmetry"] = statement(t, m)
            else:
                return False
            return True
        body(f"MACRO {name} (no END {name})", n, name, on)
        if mac["size"] is None:
            err(n, f"MACRO {name} has no SIZE")
        return mac

    sites, macros = {}, {}
    while True:
        if pos[0] >= len(toks):
            err(toks[-1][1] if toks else 1, "no END LIBRARY (the file ends before it)")
        t, n = take("the library", 1)
        if t == "END":
            u, m = take("the library (END without LIBRARY)", n)
            if u != "LIBRARY":
                err(m, f"END {u} outside any block")
            return {"sites": sites, "macros": macros}
        if t == "MACRO":
            name, _ = take("a MACRO without a name", n)
            if name in macros:
                err(n, f"MACRO {name} given twice (first at line {macros[name]['line']})")
            macros[name] = macro(name, n)
        elif t in NAMED_BLOCKS or t in KEYWORD_BLOCKS:
            # other blocks: statements up to END <name> (END <keyword> for UNITS and the like);
            # of them only a SITE's SIZE is kept
            name = t if t in KEYWORD_BLOCKS else take(f"a {t} without a name", n)[0]
            what = f"{t} {name}" if name != t else t

            def on(u, m, t=t, name=name):
                if t == "SITE" and u == "SIZE":
                    sites[name] = size(statement(u, m), m)
                    return True
                return False
            body(f"{what} (no END {name})", n, name, on)
        else:
            statement(t, n)


def read_lef(path):
    """MACRO name -> {'size': (w, h), 'symmetry': [...], 'pins': {pin: [(layer, x0, y0, x1, y1)]},
    'obs': [(layer, x0, y0, x1, y1)]}, read strictly (read_lef_library)."""
    return read_lef_library(path)["macros"]


def net_regions(gds, cell, layers):
    """Label text -> {layer: region} of the metal net it names (Metal1, Via1, Metal2; Metal1
    and Metal2 joined by Via1)."""
    import klayout.db as db
    ly, top = kit.read_layout(gds, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for name in ("Metal1", "Metal2"):
        regs[name] = l2n.make_layer(ly.layer(*layers[name + ".drawing"]), name)
    via = l2n.make_layer(ly.layer(*layers["Via1.drawing"]), "Via1")
    txt = {name: l2n.make_text_layer(ly.layer(*layers[name + ".text"]), name + "_t") for name in ("Metal1", "Metal2")}
    for name in ("Metal1", "Metal2"):
        l2n.connect(regs[name])
        l2n.connect(regs[name], txt[name])
    l2n.connect(regs["Metal1"], via)
    l2n.connect(via, regs["Metal2"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    out = {}
    for net in circ.each_net():
        if net.name:  # several pieces may carry one name (two VSS rails): join them
            for name, lay in (("Metal1", regs["Metal1"]), ("Via1", via), ("Metal2", regs["Metal2"])):
                out.setdefault(net.name, {}).setdefault(name, db.Region())
                out[net.name][name] += l2n.shapes_of_net(net, lay, True)
    bound = ly.find_layer(*layers["prBoundary.drawing"])
    if bound is None:
        raise kit.CheckError(f"{gds} has no prBoundary")
    bbox = db.Region(top.begin_shapes_rec(bound)).bbox().to_dtype(ly.dbu)
    return out, bbox


def box(x0, y0, x1, y1):
    import klayout.db as db
    return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))


def kit_vias():
    """The DEFAULT single-cut Via1 of the kit's tech LEF: [{layer: (x0, y0, x1, y1)}]."""
    path = kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    vias, cur, layer = [], None, None
    for line in open(path):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0].upper() == "VIA" and len(t) >= 3 and t[1].startswith("Via1_") and t[2] == "DEFAULT":
            cur = {}
        elif cur is not None and t[0] == "LAYER":
            layer = t[1]
        elif cur is not None and t[0] == "RECT":
            cur[layer] = tuple(map(float, t[1:5]))
        elif cur is not None and t[0] == "END":
            if set(cur) != {"Metal1", "Via1", "Metal2"}:
                raise kit.CheckError(f"{path}: a Via1 definition without Metal1, Via1 and Metal2")
            vias.append(cur)
            cur = None
    if not vias:
        raise kit.CheckError(f"{path}: no DEFAULT Via1")
    return vias


def unreachable_pins(m, vias, space):
    """Signal pins of a LEF macro with no Metal2 of their own and no Via1 landing: the via's
    cut centre on the pin's Metal1, its pads inside the cell and `space` (per layer, um) from
    every other net's shape on that layer."""
    import klayout.db as db

    def region(rects, layer):
        r = db.Region()
        for lay, *b in rects:
            if lay == layer:
                r += box(*b)
        return r.merged()

    w, h = m["size"]
    out = []
    for pin, rects in m["pins"].items():
        if pin in ("VDD", "VSS") or any(r[0] == "Metal2" for r in rects):
            continue
        others = [r for p, rs in m["pins"].items() if p != pin for r in rs] + m["obs"]
        ok = False
        for v in vias:
            allowed = region(rects, "Metal1")
            for layer in ("Metal1", "Via1", "Metal2"):
                x0, y0, x1, y1 = (round(c * 1000) for c in v[layer])
                # centres where the pad stays inside the cell
                allowed &= box(-x0 / 1000, -y0 / 1000, w - x1 / 1000, h - y1 / 1000)
                # centres where the pad keeps `space` from the other nets: the other shapes
                # grown by the space, then by the pad (a Minkowski sum of boxes)
                bad = region(others, layer).sized(round(space[layer] * 1000))
                bad = bad.minkowski_sum(db.Box(x0, y0, x1, y1)) if not bad.is_empty() else bad
                allowed -= bad
            if not allowed.is_empty():
                ok = True
                break
        if not ok:
            out.append(pin)
    return out


def check(lef, gds_dir, only=None, quiet=False):
    import klayout.db as db
    layers = kit.kit_layers()
    bad = 0
    macros = read_lef(lef)
    vias = kit_vias()
    space = {"Metal1": kit.rule_um("M1_b"), "Via1": kit.rule_um("V1_b"), "Metal2": kit.rule_um("Mn_b")}
    if only and only not in macros:
        raise kit.CheckError(f"no MACRO {only} in {lef}")
    for cell, m in macros.items():
        if only and cell != only:
            continue
        gds = os.path.join(gds_dir, cell + ".gds")
        nets, bbox = net_regions(gds, cell, layers)
        problems = []
        if m["size"] and (abs(m["size"][0] - bbox.width()) > 1e-6 or abs(m["size"][1] - bbox.height()) > 1e-6):
            problems.append(f"SIZE {m['size']} but the GDS spans {bbox.width():.3f} x {bbox.height():.3f}")
        for pin, rects in m["pins"].items():
            if pin not in nets:
                problems.append(f"pin {pin} has no labelled net in the GDS")
                continue
            for layer, x0, y0, x1, y1 in rects:
                if not (box(x0, y0, x1, y1) - nets[pin].get(layer, db.Region())).is_empty():
                    problems.append(f"pin {pin} rect {x0} {y0} {x1} {y1} on {layer} is not on net {pin}")
        # OBS against the metal of every pin's own net (overlap of area, not touching).
        for layer, x0, y0, x1, y1 in m["obs"]:
            for pin in m["pins"]:
                if pin in nets and not (box(x0, y0, x1, y1) & nets[pin].get(layer, db.Region())).is_empty():
                    problems.append(f"OBS rect {x0} {y0} {x1} {y1} on {layer} lies on metal of pin {pin}'s own net")
        for pin in unreachable_pins(m, vias, space):
            problems.append(f"pin {pin}: no Metal2 of its own and no Via1 landing (no router access)")
        if not quiet:
            print(f"lef {cell}: {'pins on their nets, no OBS on them, every pin reachable' if not problems else 'BAD: ' + '; '.join(problems)}")
        bad += bool(problems)
    return bad


def self_test(lef, gds_dir):
    """Three damaged copies of the LEF, each must fail: a signal pin's PORT RECT copied into
    its macro's OBS, Metal2 OBS over a Metal1-pin cell, and a Via1 of a signal pin's own net (from the GDS) added to OBS."""
    import tempfile
    lines = open(lef).read().splitlines()
    macros = read_lef(lef)
    layers = kit.kit_layers()

    def with_obs(cell, layer, r):
        start = lines.index(f"MACRO {cell}")
        end = lines.index(f"END {cell}", start)
        rect = f"      RECT {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;"
        block = [f"    LAYER {layer} ;", rect]
        if "  OBS" in lines[start:end]:
            i = lines.index("  OBS", start) + 1
            return lines[:i] + block + lines[i:]
        return lines[:end] + ["  OBS"] + block + ["  END"] + lines[end:]

    def signal_pins(m):
        return [p for p in m["pins"] if p not in ("VDD", "VSS")]

    damages = []
    # 1: the first Metal2 PORT rect of a signal pin (the pin-access fault), else Metal1.
    found = [(c, p, r) for c, m in macros.items() for p in signal_pins(m) for r in m["pins"][p] if r[0] == "Metal2"]
    found = found or [(c, p, r) for c, m in macros.items() for p in signal_pins(m) for r in m["pins"][p]]
    if not found:
        raise kit.CheckError(f"self-test: {lef} has no signal pin rectangle")
    c, p, r = found[0]
    damages.append((c, f"{c} pin {p} {r[0]} rect copied into OBS", with_obs(c, r[0], r[1:])))
    # 2: a Via1 of a signal pin's own net.
    for c, m in macros.items():
        nets, _ = net_regions(os.path.join(gds_dir, c + ".gds"), c, layers)
        vias = [(p, v) for p in signal_pins(m) if p in nets for v in nets[p]["Via1"].each()]
        if vias:
            p, v = vias[0]
            b = v.bbox()
            damages.append((c, f"{c} Via1 of pin {p} added to OBS",
                            with_obs(c, "Via1", (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))))
            break
    else:
        raise kit.CheckError("self-test: no cell has a Via1 on a signal pin's net")
    # 3: Metal2 OBS over the whole of a cell whose signal pins are Metal1 only: no Via1 lands.
    for c, m in macros.items():
        pins = signal_pins(m)
        if pins and not any(r[0] == "Metal2" for p in pins for r in m["pins"][p]) and not any(
                r[0] == "Metal2" for p in ("VDD", "VSS") for r in m["pins"].get(p, [])):
            damages.append((c, f"{c} Metal2 OBS over the whole cell (no Via1 landing)",
                            with_obs(c, "Metal2", (0.0, 0.0, *m["size"]))))
            break
    else:
        raise kit.CheckError("self-test: no cell has only Metal1 signal pins")
    with tempfile.TemporaryDirectory() as d:
        for cell, what, text in damages:
            path = os.path.join(d, "damaged.lef")
            open(path, "w").write("\n".join(text) + "\n")
            if check(path, gds_dir, cell, quiet=True) != 1:
                raise kit.CheckError(f"self-test: the check passed a damaged LEF ({what})")
            print(f"lef self-test: caught ({what})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("lef")
    ap.add_argument("--gds-dir", default=os.path.join(kit.ROOT, "build", "gds"))
    ap.add_argument("--cell", help="check this MACRO only")
    ap.add_argument("--self-test", action="store_true", help="first prove on damaged copies that the check fails")
    a = ap.parse_args()
    try:
        if a.self_test:
            self_test(a.lef, a.gds_dir)
        bad = check(a.lef, a.gds_dir, a.cell)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
