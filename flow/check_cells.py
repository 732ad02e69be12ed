#!/usr/bin/env python3
"""The test block against the cell list and the row: which cells it uses, and where.

    check_cells.py source VERILOG [--cell-list FILE] [--self-test]
    check_cells.py placed DEF --lef LEF [--cell-list FILE] [--json OUT]
    check_cells.py lef LEF [--gds-dir DIR]

source: every shipped cell of cells/cells.list that the flow does not add by itself (kinds
tap and fill, which tapcell and filler placement add) must be instantiated in the block's
Verilog, and nothing else may be. --self-test first proves that the check fails when the
cell list ships one more logic cell than the block uses (a copy of the list in a temp dir).
placed: the routed block (ORFS's 6_final.def) must hold every shipped cell, no other master;
every instance must sit on a row, with each of its Metal1 rails (the full-width VDD/VSS pin
shapes of the LEF, in the placed orientation) on a row edge of the same net, which is what
makes a double-height cell legal; in every row no run of other cells longer than
tap_spacing_um (tech/row.cfg) between two hvtap cells, nor longer than half of it at a row
end. --json writes the instance count per master.

lef: what OpenROAD's detailed placer needs of a multi-row cell. A cell of an even number of
rows has the same rail at its bottom and top edge (VSS-VDD-VSS), so it fits only the rows
whose lower edge is that rail; the placer (OpenROAD 26Q2) does not look at the rails: it
puts such a cell on the other rows too, mirrored (MX) like the row, when the LEF allows
SYMMETRY X, which shorts VDD to VSS. Without X symmetry it keeps the cell on the N rows.
With --gds-dir (the GDS the flow merges), every MACRO's SIZE must equal its GDS boundary: a
LEF from one generator run and GDS from another route with a cell of the wrong width (a
17-site LEF over the 16-site GDS left a 0.01 um ThickGateOx sliver, TGO.e, and an LVS
mismatch in a trial, reports/block.md).

Exit 0 when all holds, 1 otherwise (each fault on one line), 2 on error.
"""
import argparse
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "checks"))
import kit  # noqa: E402
from lef_pins import net_regions, read_lef, read_lef_library  # noqa: E402

FLOW_ADDED = ("tap", "fill")
RAILS = ("VDD", "VSS")


def shipped(cell_list):
    return [e for e in kit.read_cell_list(cell_list) if e["shipped"]]


def verilog_masters(path):
    """master -> instance count of the cell instances in a flat structural Verilog file."""
    text = open(path).read()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    count = {}
    for body in re.findall(r"\bmodule\b.*?\bendmodule\b", text, flags=re.S):
        for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", body, flags=re.M):
            if m.group(1) in ("module", "input", "output", "inout", "wire", "reg", "assign"):
                continue
            count[m.group(1)] = count.get(m.group(1), 0) + 1
    return count


def check_source(verilog, cell_list):
    cells = shipped(cell_list)
    used = verilog_masters(verilog)
    names = {e["name"] for e in cells}
    faults = [f"shipped cell {e['name']} ({e['kind']}) is not instantiated in {verilog}"
              for e in cells if e["kind"] not in FLOW_ADDED and e["name"] not in used]
    faults += [f"{verilog} instantiates {m}, which is not a shipped cell of the cell list"
               for m in sorted(used) if m not in names]
    faults += [f"{verilog} instantiates {m}, which the flow places itself (kind tap/fill)"
               for e in cells if e["kind"] in FLOW_ADDED for m in [e["name"]] if m in used]
    return used, faults


def self_test(verilog, cell_list):
    import tempfile
    src = cell_list or os.path.join(kit.ROOT, "cells", "cells.list")
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "cells.list")
        name = "hvselftest_x1"
        with open(path, "w") as f:
            f.write(open(src).read() + f"\n{name} {name} logic 1 yes\n")
        _, faults = check_source(verilog, path)
    if not any(name in f for f in faults):
        raise kit.CheckError(f"self-test: a newly shipped cell missing from {verilog} was not reported")
    print(f"block cells source: self-test ok (a newly shipped cell that the block misses is reported)")


def read_def(path):
    """units, rows [(name, x, y, orient, n, step)], components [(inst, master, x, y, orient)]"""
    text = open(path).read()
    m = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not m:
        raise kit.CheckError(f"{path}: no UNITS DISTANCE MICRONS")
    units = int(m.group(1))
    rows = [(r[0], int(r[2]), int(r[3]), r[4], int(r[5]), int(r[7]))
            for r in re.findall(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\w+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+\d+",
                                text, flags=re.M)]
    sec = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, flags=re.M | re.S)
    if not sec:
        raise kit.CheckError(f"{path}: no COMPONENTS section")
    comps = []
    for stmt in sec.group(1).split(";"):
        t = stmt.split()
        if not t:
            continue
        p = re.search(r"\+\s*(PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)", stmt)
        if t[0] != "-" or not p:
            raise kit.CheckError(f"{path}: unplaced or malformed component: {' '.join(t[:8])}")
        comps.append((t[1], t[2], int(p.group(2)), int(p.group(3)), p.group(4)))
    return units, rows, comps


def rail_ys(macro):
    """[(net, y of the rail centre in the cell)] from the full-width Metal1 pin shapes."""
    w = macro["size"][0]
    out = []
    for net in RAILS:
        for layer, x0, y0, x1, y1 in macro["pins"].get(net, []):
            if layer == "Metal1" and x0 <= 0 and x1 >= w:
                out.append((net, (y0 + y1) / 2))
    return out


def check_placed(def_path, lef_path, cell_list, spacing):
    cells = shipped(cell_list)
    names = {e["name"] for e in cells}
    taps = {e["name"] for e in cells if e["kind"] == "tap"}
    lef = read_lef(lef_path)
    units, rows, comps = read_def(def_path)
    if not rows:
        raise kit.CheckError(f"{def_path}: no ROW")
    faults = []
    count = {}
    for _, master, *_ in comps:
        count[master] = count.get(master, 0) + 1
    faults += [f"shipped cell {e['name']} ({e['kind']}) is not in the routed block" for e in cells if e["name"] not in count]
    faults += [f"the routed block holds {m} ({n}x), which is not a shipped cell" for m, n in sorted(count.items()) if m not in names]
    # Row edges and their rail nets (N: VSS below, VDD above; FS: flipped).
    edge = {}
    row_y = {}
    h = round(lef_site_height(lef_path) * units)
    for name, x, y, orient, n, step in rows:
        lo, hi = ("VSS", "VDD") if orient == "N" else ("VDD", "VSS") if orient == "FS" else (None, None)
        if lo is None:
            faults.append(f"row {name}: orientation {orient} (want N or FS)")
            continue
        for yy, net in ((y, lo), (y + h, hi)):
            if edge.setdefault(yy, net) != net:
                faults.append(f"row edge y = {yy / units} um is both {edge[yy]} and {net}")
        row_y.setdefault(y, []).append((x, x + n * step))
    # Rails of every instance on a row edge of the same net.
    for inst, master, x, y, orient in comps:
        mac = lef.get(master)
        if mac is None:
            faults.append(f"{inst}: master {master} not in {lef_path}")
            continue
        h = round(mac["size"][1] * units)
        if y not in row_y:
            faults.append(f"{inst} ({master}) at y = {y / units} um is not on a row")
        for net, ry in rail_ys(mac):
            r = round(ry * units)
            yy = y + (h - r if orient in ("FS", "S") else r)
            if edge.get(yy) != net:
                faults.append(f"{inst} ({master}, {orient} at {x / units} {y / units}): its {net} rail at "
                              f"y = {yy / units} um lies on {edge.get(yy, 'no row edge')}")
    # Tap runs per row.
    sp = round(spacing * units)
    for y, spans in sorted(row_y.items()):
        for x0, x1 in spans:
            in_row = []
            for inst, master, x, cy, orient in comps:
                mac = lef.get(master)
                if mac and master in taps and cy <= y < cy + round(mac["size"][1] * units) and x0 <= x < x1:
                    in_row.append((x, x + round(mac["size"][0] * units)))
            if not in_row:
                faults.append(f"row at y = {y / units} um: no tap")
                continue
            for where, g, lim in tap_runs(x0, x1, in_row, sp):
                faults.append(f"row at y = {y / units} um: {g / units} um without a tap ({where}; limit {lim / units} um)")
    return count, faults


def tap_runs(x0, x1, taps, sp):
    """The runs without a tap of a row from x0 to x1 that are longer than their limit, as
    [(where, length, limit)] (DEF units): taps holds the (left, right) edges of the row's tap
    cells in any order (at least one); the limit is sp (tap_spacing_um) between two taps and
    half of it from the row's start to its first tap and from its last tap to the row's end."""
    taps = sorted(taps)
    gaps = [("row start", taps[0][0] - x0, sp // 2)]
    gaps += [("between taps", b[0] - a[1], sp) for a, b in zip(taps, taps[1:])]
    gaps.append(("row end", x1 - taps[-1][1], sp // 2))
    return [(where, g, lim) for where, g, lim in gaps if g > lim]


def check_lef(lef_path):
    lef = read_lef_library(lef_path)  # read once: the site height and the macros
    site_h = site_height(lef, lef_path)
    faults = []
    n = 0
    for name, m in lef["macros"].items():
        rows = round(m["size"][1] / site_h)
        n += 1
        if rows > 1 and rows % 2 == 0 and "X" in m["symmetry"]:
            faults.append(f"{name} ({rows} rows) declares SYMMETRY {' '.join(m['symmetry'])}: the placer would mirror it "
                          "onto the rows of the other rail (want SYMMETRY Y)")
    return n, faults


def check_lef_gds(lef_path, gds_dir):
    """Faults where a MACRO's SIZE differs from its GDS boundary (prBoundary)."""
    layers = kit.kit_layers()
    faults = []
    for cell, m in read_lef(lef_path).items():
        gds = os.path.join(gds_dir, cell + ".gds")
        if not os.path.exists(gds):
            faults.append(f"{cell}: no GDS {gds}")
            continue
        _, bbox = net_regions(gds, cell, layers)
        if size_differs(m["size"], bbox.width(), bbox.height()):
            faults.append(f"{cell}: LEF SIZE {m['size'][0]:.3f} x {m['size'][1]:.3f} but {gds} spans "
                          f"{bbox.width():.3f} x {bbox.height():.3f} (LEF and GDS of different generator runs)")
    return faults


def size_differs(size, w, h):
    """A LEF SIZE (w, h) other than the GDS boundary's w x h (um), wider or narrower, taller or
    shorter: a difference beyond floating-point round-off (1e-6 um, a thousandth of the
    database unit) of the two files' 0.001 um grid."""
    return abs(size[0] - w) > 1e-6 or abs(size[1] - h) > 1e-6


def site_height(lef, lef_path):
    """The height of the first SITE of a LEF read by read_lef_library."""
    if not lef["sites"]:
        raise kit.CheckError(f"{lef_path}: no SITE with a SIZE")
    return next(iter(lef["sites"].values()))[1]


def lef_site_height(lef_path):
    return site_height(read_lef_library(lef_path), lef_path)


def tap_spacing():
    for line in open(os.path.join(kit.ROOT, "tech", "row.cfg")):
        t = line.split("#", 1)[0].split()
        if len(t) >= 2 and t[0] == "tap_spacing_um":
            return float(t[1])
    raise kit.CheckError("tech/row.cfg has no tap_spacing_um")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("mode", choices=("source", "placed", "lef"))
    ap.add_argument("path")
    ap.add_argument("--lef")
    ap.add_argument("--cell-list")
    ap.add_argument("--json")
    ap.add_argument("--gds-dir", help="lef: also check every MACRO SIZE against its GDS here")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    try:
        if not os.path.exists(a.path):
            raise kit.CheckError(f"file missing: {a.path}")
        if a.mode == "lef":
            n, faults = check_lef(a.path)
            if a.gds_dir:
                faults += check_lef_gds(a.path, a.gds_dir)
            what = f"{n} macros in {os.path.basename(a.path)}"
        elif a.mode == "source":
            if a.self_test:
                self_test(a.path, a.cell_list)
            used, faults = check_source(a.path, a.cell_list)
            what = f"{sum(used.values())} instances of {len(used)} cells in {os.path.basename(a.path)}"
        else:
            if not a.lef:
                raise kit.CheckError("placed wants --lef")
            used, faults = check_placed(a.path, a.lef, a.cell_list, tap_spacing())
            what = f"{sum(used.values())} instances of {len(used)} cells in {os.path.basename(a.path)}"
            if a.json:
                with open(a.json + ".tmp", "w") as f:
                    json.dump(dict(count=used, faults=faults), f, indent=1, sort_keys=True)
                os.replace(a.json + ".tmp", a.json)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    for f in faults:
        print(f"block cells {a.mode}: FAULT {f}")
    print(f"block cells {a.mode}: {'FAILED, ' + str(len(faults)) + ' faults' if faults else 'ok'}: {what}")
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
