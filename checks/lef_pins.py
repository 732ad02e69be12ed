#!/usr/bin/env python3
"""LEF against GDS: every pin rectangle of every MACRO in the LEF must lie on metal of the
same net in the cell's GDS (the net found from the GDS's own pin label), and every cell's
size must match its GDS boundary.

    lef_pins.py LEF [--gds-dir DIR]

Exit 0 when all pins sit on their nets, 1 otherwise, 2 on error.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402


def read_lef(path):
    """MACRO name -> {'size': (w, h), 'pins': {pin: [(layer, x0, y0, x1, y1)]}}"""
    macros, cur, pin, layer = {}, None, None, None
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
            cur["pins"][pin] = []
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            try:
                cur["pins"][pin].append((layer, *map(float, t[1:5])))
            except ValueError:
                raise kit.CheckError(f"{path}:{n}: malformed RECT")
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) > 1 and cur is macros.get(t[1]):
            cur = None
    return macros


def net_regions(gds, cell, layers):
    """Label text -> merged region of the metal net it names (Metal1/Metal2 joined by Via1)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise kit.CheckError(f"{gds} has no cell {cell}")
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
            for name in ("Metal1", "Metal2"):
                out.setdefault(net.name, {}).setdefault(name, db.Region())
                out[net.name][name] += l2n.shapes_of_net(net, regs[name], True)
    bound = ly.find_layer(*layers["prBoundary.drawing"])
    if bound is None:
        raise kit.CheckError(f"{gds} has no prBoundary")
    bbox = db.Region(top.begin_shapes_rec(bound)).bbox().to_dtype(ly.dbu)
    return out, bbox


def check(lef, gds_dir, only=None):
    import klayout.db as db
    layers = kit.kit_layers()
    bad = 0
    macros = read_lef(lef)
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
                r = db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
                if not (r - nets[pin].get(layer, db.Region())).is_empty():
                    problems.append(f"pin {pin} rect {x0} {y0} {x1} {y1} on {layer} is not on net {pin}")
        print(f"lef {cell}: {'pins on their nets' if not problems else 'BAD: ' + '; '.join(problems)}")
        bad += bool(problems)
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("lef")
    ap.add_argument("--gds-dir", default=os.path.join(kit.ROOT, "build", "gds"))
    ap.add_argument("--cell", help="check this MACRO only")
    a = ap.parse_args()
    try:
        bad = check(a.lef, a.gds_dir, a.cell)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
