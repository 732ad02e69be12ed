#!/usr/bin/env python3
"""Characterise the shipped cells on their extracted netlists (build/pex/<cell>.spice) with
our own ngspice benches (sim.py) and write the Liberty files.

    char.py [CELL ...] [--corner NAME ...] [--jobs N] [--no-lib] [--netlists DIR] [--fresh]
            [--only KIND,...]

Default: every shipped cell of cells/cells.list, every corner of tech/corners.tsv. Each
(cell, corner) gives build/char/data/<corner>/<cell>.json (numbers, rounded to 5
significant digits); then liberty.py writes build/views/tuffslice_hv_<corner>.lib from
all the data of the corner (a corner is written only when every shipped cell has data).
Jobs (one ngspice process each: one flip over the 6 x 6 table (of one output), the pin
capacitances of one state, one hidden-power edge in one state, the leakage states, one
setup/hold table, one pulse width in every state) run in
parallel; one progress line per finished job. Each ngspice result is kept in
build/char/cache under the hash of its deck and included netlist, so an interrupted or
repeated run only simulates what changed (--fresh: simulate everything). --only KIND,...
measures the entries of those kinds alone (KINDS: tables, hidden, capacitance, leakage,
pulse, constraint); every other number of the cell is taken from the committed Liberty of
the corner (lib/, measured under today's conditions, else an error).
"""
import argparse
import concurrent.futures as cf
import json
import os
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import cellspec  # noqa: E402
import sim  # noqa: E402
from cellspec import kit  # noqa: E402

DATA = os.path.join(kit.ROOT, "build", "char", "data")


def q5(x):
    return float(f"{x:.5g}")


def qtab(t):
    return [[q5(v) for v in row] for row in t] if isinstance(t[0], list) else [q5(v) for v in t]


# Entry kinds: tables (the delay, transition and energy tables of the timing arcs), hidden
# (hidden power), capacitance, leakage, pulse (min_pulse_width), constraint (setup/hold).
KINDS = ("tables", "hidden", "capacitance", "leakage", "pulse", "constraint")


def job_kind(name):
    """The entry kind of a job of jobs_for, by its name."""
    for prefix, kind in (("event", "tables"), ("hidden", "hidden"), ("capacitance", "capacitance"),
                         ("leakage", "leakage"), ("pulse width", "pulse"), ("setup", "constraint"),
                         ("hold", "constraint")):
        if name.startswith(prefix):
            return kind
    raise kit.CheckError(f"job '{name}' of no entry kind")


def key_kind(key):
    """The entry kind of a number key."""
    return {"timing": "tables", "power": "tables", "hidden": "hidden", "cap": "capacitance", "leak": "leakage",
            "mpw": "pulse", "constraint": "constraint"}[key.split("/")[0]]


def committed_value(committed, key, pt):
    """The committed value of a key at a table point (i, j), or of a scalar (pt None)."""
    return committed[key] if pt is None else committed[key][pt[0]][pt[1]]


def probe_points(keys, committed, points, margin, floor):
    """{point: (plan, offsets)} of one search's probes: each distinct committed value v of
    its keys (pins measured by one search carry one value unless damaged) is probed at
    v - margin(v) and v + margin(v); point None for a scalar (pulse width). floor(point) is
    the search's lower end, which it takes as failing without a run: an offset below it is
    not run (verdict None). plan = {v: (index of the lower offset or None, of the upper or
    None)}."""
    out = {}
    for pt in points:
        plan, offs = {}, []
        for v in sorted({committed_value(committed, k, pt) for k in keys}):
            ix = []
            for o in (v - margin(v), v + margin(v)):
                ix.append(len(offs) if o >= floor(pt) else None)
                if o >= floor(pt):
                    offs.append(o)
            plan[v] = tuple(ix)
        out[pt] = (plan, offs)
    return out


def probe_results(keys, committed, probes, oks):
    """{("probe", key, point): (value, passed at value - margin, passed at value + margin)}
    from the probes of probe_points and their verdicts oks = {point: [passed?]}; None for
    an offset below the search's lower end."""
    out = {}
    for pt, (plan, _) in probes.items():
        for k in keys:
            v = committed_value(committed, k, pt)
            out[("probe", k, pt)] = (v,) + tuple(None if n is None else oks[pt][n] for n in plan[v])
    return out


def jobs_for(spec, corner, committed=None, margin=None, work=None):
    """[(weight, name, function)] of one cell at one corner; each function returns a dict
    of partial results. With committed (the cell's numbers as a Liberty file states them)
    the setup/hold and pulse-width searches are not run: each committed value v is probed
    instead, the same test at v - margin(v) (must fail) and v + margin(v) (must pass), as
    ("probe", key, point): (v, passed at v - margin, passed at v + margin). A search's
    function names what it measures or probes in its attribute `probes`: [(key, point)].
    work: the folder of the decks (default build/char/work/<cell>/<corner>)."""
    cell = spec.cell
    work = work or sim.workdir(cell, corner)
    out = []
    if spec.kind in cellspec.PHYSICAL or spec.kind == "tie":
        alone = spec.kind in ("fill", "tap")
        state = spec.leak[0][1] or {}

        def leak_phys():
            v = sim.leakage_op(cell, corner, spec.m, [state], work, "leak", alone=alone)[0]
            return {"leak/": v}
        return [(1, "leakage", leak_phys)]
    b = sim.Bench(cell, corner, spec.m)
    grid = [(s, l) for s in sim.SLEWS for l in sim.LOADS]
    for i, ev in enumerate(spec.events):
        # a table is of one output: that output at the table's load, every other at CAP_LOAD
        # (hvdcb_x2: one run per output of the flip)
        for o in ev["outs"] if len(spec.m.outs) > 1 else [None]:
            def f(i=i, ev=ev, o=o):
                return {("ev", i, o): sim.event_table(b, [spec.m.pins_of(v) for v in ev["path"]], ev["var"],
                                                     ev["outs"], grid, work, f"event{i}" + (f"_{o}" if o else ""),
                                                     loaded=o)}
            out.append((20, f"event {i} ({spec.m.vars[ev['var']][0]} after {len(ev['path'])} vectors"
                        + (f", {o} loaded)" if o else ")"), f))
    for var, paths in spec.caps.items():
        for k, path in enumerate(paths):
            def f(var=var, k=k, path=path):
                caps = sim.pin_charge(b, [spec.m.pins_of(v) for v in path], var, work, f"cap_{spec.m.vars[var][0]}_{k}")
                return {("capst", p, e, k): c for p, ce in caps.items() for e, c in ce.items()}
            out.append((1, f"capacitance {' '.join(spec.m.vars[var])} state {k}", f))
    for pin, edges in spec.hidden.items():
        for edge, h in edges.items():
            for k, path in enumerate(h["paths"]):
                def f(pin=pin, edge=edge, h=h, k=k, path=path):
                    # pins that move as one share the energy of their flip evenly
                    share = len(spec.m.vars[h["var"]])
                    return {("hidst", pin, edge, k): [e / share for e in sim.hidden_energy(
                        b, [spec.m.pins_of(v) for v in path], h["var"], work, f"hidden_{pin}_{edge}_{k}")]}
                out.append((3, f"hidden power {pin} {edge} state {k}", f))

    def leak():
        r = {}
        held = [(w, s) for w, s in spec.leak if s["held"]]
        free = [(w, s) for w, s in spec.leak if not s["held"]]
        if free:
            vals = sim.leakage_op(cell, corner, spec.m, [s["pins"] for _, s in free], work, "leak_op")
            r.update({f"leak/{w}": v for (w, _), v in zip(free, vals)})
        for k, (w, s) in enumerate(held):
            r[f"leak/{w}"], how = sim.leakage_held(b, [spec.m.pins_of(v) for v in s["path"]], s["outs"], work,
                                                   f"leak_held{k}")
            if how != "op":
                print(f"char: {cell} {corner}: leakage state {w}: the output floats: the operating point at its "
                      "leakage balance", flush=True)
        return r
    out.append((2, "leakage", leak))
    for c in spec.constraints:
        for kind in ("setup", "hold"):
            for edge, d in c[kind].items():
                keys = spec.constraint_keys(c, kind, edge)
                for row in range(len(sim.C_SLEWS)):
                    def f(c=c, kind=kind, edge=edge, d=d, row=row, keys=keys):
                        args = (b, spec.seq["var"], spec.seq["edge"], [spec.m.pins_of(v) for v in d["path"]],
                                c["var"], spec.outs[0], d["q_new"], kind, work)
                        latch = spec.seq["type"] == "latch"
                        if committed is None:
                            t = sim.constraint_table(*args, f"{kind}_{c['pin']}_{edge}_{row}", rows=[row],
                                                     latch=latch)
                            return {("row", k, row): t[row] for k in keys}
                        pr = probe_points(keys, committed, [(row, j) for j in range(len(sim.C_SLEWS))], margin,
                                          lambda pt: sim.constraint_floor(*pt))
                        oks = sim.constraint_table(*args, f"probe_{kind}_{c['pin']}_{edge}_{row}", latch=latch,
                                                   probes={pt: offs for pt, (_, offs) in pr.items()})
                        return probe_results(keys, committed, pr, oks)
                    f.probes = [(k, (row, j)) for k in keys for j in range(len(sim.C_SLEWS))]
                    out.append((30 if committed is None else 8, f"{kind} {c['pin']} {edge} row {row}", f))
    for level, states in spec.mpw.items():
        keys = spec.mpw_keys(level)

        def f(level=level, states=states, keys=keys):
            # the widest pulse any state needs (every state whose pulse captures a new Q,
            # either value); a probe passes at a width when every state passes there
            args = [(b, spec.seq["var"], [spec.m.pins_of(v) for v in d["path"]], 1 if level == "high" else 0,
                     spec.outs[0], d["q_new"], work) for d in states]
            if committed is None:
                w = max(sim.min_pulse(*a, f"mpw_{level}" + (f"_{k}" if k else "")) for k, a in enumerate(args))
                return {k: w for k in keys}
            pr = probe_points(keys, committed, [None], margin, lambda pt: sim.mpw_floor())
            oks = [sim.min_pulse(*a, f"probe_mpw_{level}" + (f"_{k}" if k else ""), probes=pr[None][1])
                   for k, a in enumerate(args)]
            return probe_results(keys, committed, pr, {None: [all(v) for v in zip(*oks)]})
        f.probes = [(k, None) for k in keys]
        out.append((5 * len(states) if committed is None else 2 * len(states), f"pulse width {level}", f))
    return out


def arc_tables(spec, arc, events):
    """Liberty tables of one timing group from the event results: per output edge the
    element-wise maximum over the events that give it."""
    o = arc["out"]
    tabs = {}
    n = len(sim.LOADS)
    for oe, lst in arc["edges"].items():
        dly, sl, en = None, None, None
        for key, _ in lst:
            res = events[spec.event_index[key]]
            d = [[res[i * n + j][o]["delay"] for j in range(n)] for i in range(len(sim.SLEWS))]
            dly = d if dly is None else [[max(a, c) for a, c in zip(r1, r2)] for r1, r2 in zip(dly, d)]
            s = [[res[i * n + j][o]["slew"] for j in range(n)] for i in range(len(sim.SLEWS))]
            sl = s if sl is None else [[max(a, c) for a, c in zip(r1, r2)] for r1, r2 in zip(sl, s)]
            if "energy" in res[0][o]:
                # pins that move as one (E/EN, CKA/CKAN/CKB/CKBN) share the event's energy evenly
                share = len(spec.m.vars[spec.m.var_of(arc["related"])])
                e = [[res[i * n + j][o]["energy"] / share for j in range(n)] for i in range(len(sim.SLEWS))]
                en = e if en is None else [[max(a, c) for a, c in zip(r1, r2)] for r1, r2 in zip(en, e)]
        tabs[f"cell_{oe}"] = dly
        tabs[f"{oe}_transition"] = sl
        if arc["power"]:
            tabs[f"{oe}_power"] = en
    return tabs


def assemble(spec, parts, arcs=True):
    """Numbers of one cell at one corner, keyed as liberty.py reads them (arcs=False: parts
    without the events of the timing arcs)."""
    events, num = {}, {}
    rows, states = {}, {}
    for p in parts:
        for k, v in p.items():
            if isinstance(k, tuple) and k[0] == "ev":
                if k[1] not in events:
                    events[k[1]] = [{} for _ in v]
                for acc, r in zip(events[k[1]], v):
                    acc.update(r)
            elif isinstance(k, tuple) and k[0] in ("capst", "hidst"):
                # the worst state: per pin and edge the largest capacitance, element-wise the
                # largest hidden energy
                key = f"cap/{k[1]}/{k[2]}" if k[0] == "capst" else f"hidden/{k[1]}/{k[2]}_power"
                states.setdefault(key, []).append(v)
            elif isinstance(k, tuple) and k[0] == "row":
                rows.setdefault(k[1], {})[k[2]] = v
            elif isinstance(k, tuple) and k[0] == "probe":
                continue  # a probe of a committed value (jobs_for with committed) is a verdict, not a number
            else:
                num[k] = v
    for key, vs in states.items():
        num[key] = max(vs) if not isinstance(vs[0], list) else [max(c) for c in zip(*vs)]
    for key, r in rows.items():
        if sorted(r) != list(range(len(sim.C_SLEWS))):
            raise kit.CheckError(f"{spec.cell}: {key} has rows {sorted(r)}")
        num[key] = [r[i] for i in range(len(sim.C_SLEWS))]
    for arc in spec.arcs if arcs else []:
        base = f"{arc['out']}/{arc['related']}/{arc['type']}"
        for name, t in arc_tables(spec, arc, events).items():
            group = "power" if name.endswith("_power") else "timing"
            num[f"{group}/{base}/{name}"] = t
    return {k: (qtab(v) if isinstance(v, list) else q5(v)) for k, v in sorted(num.items())}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--no-lib", action="store_true", help="write the data only, no Liberty")
    ap.add_argument("--fresh", action="store_true", help="ignore results of earlier identical runs")
    ap.add_argument("--netlists", default=sim.PEX, help="folder of the extracted <cell>.spice (default build/pex)")
    ap.add_argument("--only", help="entry kinds (comma-separated, of " + ", ".join(KINDS) + ") measured "
                    "alone; every other number from lib/")
    a = ap.parse_args()
    t0 = time.time()
    try:
        cells = a.cells or cellspec.shipped_cells()
        corners = a.corner or [c["name"] for c in kit.read_corners()]
        for c in corners:
            sim.corner(c)
        sizes = cellspec.lef_sizes()
        specs = {c: cellspec.Spec(c, sizes=sizes) for c in cells}
        sim.NETDIR = os.path.abspath(a.netlists)
        # Snapshot of the extracted netlists: the run does not depend on build/pex staying put.
        snap = os.path.join(kit.ROOT, "build", "char", "netlists")
        os.makedirs(snap, exist_ok=True)
        for c in cells:
            alone = specs[c].kind in ("fill", "tap")
            path, _, _ = sim.netlist(c, alone=alone)
            shutil.copyfile(path, os.path.join(snap, os.path.basename(path)))
        sim.NETDIR = snap
        sim.CACHE = os.path.join(kit.ROOT, "build", "char", "cache")
        sim.CACHE_READ = not a.fresh
        base = {}
        only = set(a.only.split(",")) if a.only else set(KINDS)
        if only - set(KINDS):
            raise kit.CheckError(f"--only: unknown entry kind {', '.join(sorted(only - set(KINDS)))}")
        if a.only:
            import liberty
            for k in corners:
                old = liberty.committed_numbers(k, specs)
                base.update({(c, k): {key: v for key, v in old[c].items() if key_kind(key) not in only}
                             for c in cells})
        jobs = []
        for c in cells:
            for k in corners:
                for w, name, f in jobs_for(specs[c], k):
                    if job_kind(name) in only:
                        jobs.append((w, c, k, name, f))
        jobs.sort(key=lambda j: -j[0])
        print(f"char: {len(cells)} cells x {len(corners)} corners, {len(jobs)} jobs on {a.jobs} workers", flush=True)
        parts = {}
        left = {}
        for _, c, k, _, _ in jobs:
            left[(c, k)] = left.get((c, k), 0) + 1
        done = 0
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {}
            for j in jobs:
                def run(j=j):
                    t = time.time()
                    return j[4](), time.time() - t
                futs[ex.submit(run)] = j
            for fu in cf.as_completed(futs):
                _, c, k, name, _ = futs[fu]
                r, dt = fu.result()
                parts.setdefault((c, k), []).append(r)
                done += 1
                left[(c, k)] -= 1
                print(f"[{done}/{len(jobs)}] {c} {k}: {name} ({dt:.1f} s)", flush=True)
                if left[(c, k)] == 0:
                    d = os.path.join(DATA, k)
                    os.makedirs(d, exist_ok=True)
                    path = os.path.join(d, c + ".json")
                    num = dict(base.get((c, k), {}))
                    num.update(assemble(specs[c], parts[(c, k)], arcs="tables" in only))
                    with open(path + ".tmp", "w") as f:
                        json.dump(dict(sorted(num.items())), f, indent=0)
                    os.replace(path + ".tmp", path)
                    print(f"char: {c} {k} done -> {os.path.relpath(path, kit.ROOT)}", flush=True)
        if not a.no_lib:
            import liberty
            for k in corners:
                print(liberty.write_corner(k), flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"char: finished in {time.time() - t0:.0f} s", flush=True)


if __name__ == "__main__":
    main()
