#!/usr/bin/env python3
"""One-arc re-simulation: for every shipped cell, one timing arc of the Liberty file is
simulated again from scratch on the extracted netlist (build/pex/<cell>.spice, the same
benches as the characterisation, bench/char/sim.py) at one table point, and every table
of that arc at that point (cell_rise, cell_fall, and the transitions where the arc has
them) must land within 10 % of the Liberty value.

    arc.py [--lib FILE ...] [--cell CELL ...] [--jobs N]

--lib defaults to the committed lib/tuffslice_hv_<corner>.lib of every corner of
tech/corners.tsv (a file's corner comes from its library name). The arc: the cell's first timing group in the Liberty file that is a
delay arc (not setup/hold); the point: input slew index and load index from the CRC-32 of
the cell name (i = crc mod 6, j = (crc div 6) mod 6), so cells test different points.
Cells without a timing arc (tie, decap, tap, fill) re-simulate their leakage instead
(the same operating point as the characterisation; 10 %, or 1e-6 pW for a value of 0).
One line per cell, then a verdict line. Exit 0 all within, 1 any beyond, 2 error.
"""
import argparse
import concurrent.futures as cf
import os
import re
import sys
import zlib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "bench", "char"))
import kit  # noqa: E402
import cellspec  # noqa: E402
import liberty  # noqa: E402
import sim  # noqa: E402

TOL = 0.10
ZERO = 1e-6


def point(cell):
    crc = zlib.crc32(cell.encode())
    return crc % len(sim.SLEWS), (crc // len(sim.SLEWS)) % len(sim.LOADS)


def chosen_arc(lib, cell):
    """(pin, related, timing_type, {table: 2-D values}) of the first delay arc of cell in
    a parsed library, or None."""
    for cg in liberty.groups(lib[2], "cell"):
        if liberty.unq(cg[1][0]) != cell:
            continue
        for pg in liberty.groups(cg[2], "pin"):
            pin = liberty.unq(pg[1][0])
            for tg in liberty.groups(pg[2], "timing"):
                ta = liberty.attrs(tg[2])
                typ = ta.get("timing_type", "combinational")
                if typ.startswith(("setup", "hold")):
                    continue
                return pin, ta["related_pin"], typ, liberty.tables_of(tg[2])
        return None
    raise kit.CheckError(f"cell {cell} not in the Liberty file")


def leak_value(lib, cell):
    for cg in liberty.groups(lib[2], "cell"):
        if liberty.unq(cg[1][0]) == cell:
            return float(liberty.attrs(cg[2])["cell_leakage_power"])
    raise kit.CheckError(f"cell {cell} not in the Liberty file")


def value_span(text, cell, pin, related, typ, table, i, j):
    """(start, end) offsets in Liberty text (as liberty.py writes it: one table row per
    line) of value [i][j] of `table` in the timing group pin <- related of type typ."""
    lines = text.split("\n")
    offs, pos = [], 0
    for l in lines:
        offs.append(pos)
        pos += len(l) + 1
    k = lines.index(f"  cell ({cell}) {{")
    while lines[k].strip() != f"pin ({pin}) {{":
        k += 1
    depth = 0
    while True:
        k += 1
        st = lines[k].strip()
        if st == "timing () {":
            grp = [k]
            d = 1
            while d:
                k += 1
                d += lines[k].count("{") - lines[k].count("}")
                grp.append(k)
            body = [lines[x].strip() for x in grp]
            t = next((b.split(":")[1].strip(" ;") for b in body if b.startswith("timing_type")), "combinational")
            if f'related_pin : "{related}";' in body and t == typ:
                for x in grp:
                    if lines[x].strip().startswith(f"{table} ("):
                        rows = []
                        y = x + 1
                        while True:
                            for m in re.finditer(r'"([^"]*)"', lines[y]):
                                rows.append((y, m.start(1), m.group(1)))
                            if lines[y].rstrip().endswith(");"):
                                break
                            y += 1
                        y, c0, row = rows[i]
                        start = c0
                        for _ in range(j):
                            start = lines[y].index(",", start) + 1
                            while lines[y][start] == " ":
                                start += 1
                        end = start
                        while end < len(lines[y]) and lines[y][end] not in ',"':
                            end += 1
                        return offs[y] + start, offs[y] + end
        depth += st.count("{") - st.count("}")
        if depth < 0:
            raise kit.CheckError(f"{cell}: no {table} in {pin} <- {related} ({typ})")


def check_cell(cell, lib, corner):
    spec = cellspec.Spec(cell)
    work = sim.workdir("arc", cell, corner)
    arc = chosen_arc(lib, cell)
    if arc is None:
        if spec.arcs:
            return False, f"arc {cell} {corner}: the Liberty has no delay arc, the model has {len(spec.arcs)}"
        want = leak_value(lib, cell)
        alone = spec.kind in ("fill", "tap")
        vals = []
        for w, st in spec.leak:
            if st is not None and "held" in st:
                raise kit.CheckError(f"{cell}: logic cell without a delay arc in the model")
            vals.append(sim.leakage_op(cell, corner, spec.m, [st or {}], work, f"leak{len(vals)}", alone=alone)[0])
        got = float(liberty.f5(sum(vals) / len(vals)))
        ok = abs(got - want) <= max(TOL * abs(want), ZERO)
        dev = f"{(got - want) / abs(want) * 100:+.1f} %" if want else f"{got - want:+.2g} pW"
        return ok, (f"arc {cell} {corner}: leakage (no timing arc) lib {want:g} pW, sim {got:g} pW ({dev})"
                    f" {'ok' if ok else 'BEYOND 10 %'}")
    pin, rel, typ, tabs = arc
    g = [a for a in spec.arcs if a["out"] == pin and a["related"] == rel and a["type"] == typ]
    if len(g) != 1:
        return False, f"arc {cell} {corner}: Liberty arc {pin} <- {rel} ({typ}) is not an arc of the model"
    g = g[0]
    i, j = point(cell)
    pt = [(sim.SLEWS[i], sim.LOADS[j])]
    b = sim.Bench(cell, corner, spec.m)
    got = {}
    for oe, lst in g["edges"].items():
        for key, _ in lst:
            ev = spec.events[spec.event_index[key]]
            r = sim.event_table(b, [spec.m.pins_of(v) for v in ev["path"]], ev["var"], ev["outs"], pt, work,
                                f"arc_{spec.event_index[key]}")[0][pin]
            for q, name in (("delay", f"cell_{oe}"), ("slew", f"{oe}_transition")):
                if q in r:
                    got[name] = max(got.get(name, r[q]), r[q])
    worst, parts, ok = 0.0, [], True
    for name in sorted(got):
        if name not in tabs:
            return False, f"arc {cell} {corner}: the Liberty arc {pin} <- {rel} lacks {name}"
        want = tabs[name][i][j]
        dev = (got[name] - want) / abs(want)
        worst = max(worst, abs(dev))
        ok &= abs(dev) <= TOL
        parts.append(f"{name} lib {want:g} sim {got[name]:.5g} ({dev * 100:+.1f} %)")
    if not got:
        return False, f"arc {cell} {corner}: nothing simulated for {pin} <- {rel}"
    return ok, (f"arc {cell} {corner}: {pin} <- {rel} ({typ}) at slew {sim.SLEWS[i]:g} ns, load {sim.LOADS[j]:g} pF: "
                f"{'; '.join(parts)} {'ok' if ok else 'BEYOND 10 %'}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", action="append")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    try:
        paths = a.lib or [os.path.join(kit.ROOT, "lib", f"tuffslice_hv_{c['name']}.lib") for c in kit.read_corners()]
        libs = []
        for p in paths:
            lib = liberty.load(p)
            corner = liberty.corner_of(lib)
            sim.corner(corner)
            libs.append((p, lib, corner))
        cells = a.cell or cellspec.shipped_cells()
        for c in cells:
            cellspec.Spec(c)  # unknown or unshipped cells fail here
        results = {}
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(check_cell, c, lib, corner): (c, corner) for c in cells for _, lib, corner in libs}
            for fu in cf.as_completed(futs):
                ok, line = fu.result()
                results[futs[fu]] = ok
                print(line, flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    names = ", ".join(os.path.basename(p) for p, _, _ in libs)
    bad = sorted(f"{c}/{k}" for (c, k), ok in results.items() if not ok)
    if bad:
        print(f"arc: {len(bad)} of {len(results)} cell arcs beyond 10 % of {names}: {' '.join(bad)}")
        sys.exit(1)
    print(f"arc: {len(cells)} cells x {len(libs)} corners, one arc each re-simulated, all within 10 % of {names}")


if __name__ == "__main__":
    main()
