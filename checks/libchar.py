#!/usr/bin/env python3
"""The Liberty against simulation: every number of the committed Liberty files is measured
again, or probed, on the extracted netlists with the characterisation's own benches
(bench/char/sim.py), afresh (no cache), and must agree.

    libchar.py [--plan full|check] [--lib FILE ...] [--cell CELL ...] [--jobs N] [--reuse]
               [--out DIR] [--work DIR]

--lib defaults to lib/tuffslice_hv_<corner>.lib of every corner of tech/corners.tsv (a
file's corner comes from its library name); --cell to every shipped cell. --plan (PLANS
below) says which entries of which cells at which corners are re-simulated: `full` (the
default) every one, `check` the part that make check runs; the rest is counted, not
compared.

- Measured again and compared, value by value: every point of every delay, transition and
  internal-energy table of every timing arc; every hidden-power entry; each input pin's
  rise and fall capacitance; the leakage of every state. A value agrees when it lies within
  lib.rel of the simulated one or within the absolute floor of its unit (lib.floor_ns,
  lib.floor_pf, lib.floor_pj, lib.floor_pw); all from tech/spec.tsv.
- Probed, not searched again: every point of every setup and hold table and every
  min_pulse_width. The search that made it is a bisection (about 12 transients a point; for
  the 3 x 100 setup/hold points of the double-height flip-flops alone hours of CPU); the
  probe runs the search's own pass test twice, at the committed value v minus and plus the
  margin m(v) = max(lib.probe_rel x |v|, lib.probe_ns): it must fail at v - m and pass at
  v + m, which holds exactly when the boundary that a fresh search would find lies within
  m of v. The search never runs below its lower end (bench/char/sim.py constraint_floor,
  mpw_floor: it takes that end as failing) and reports at least that end: an offset below
  it is not run, and a value whose upper offset lies below it disagrees.
The derived entries (capacitance, cell_leakage_power, max_capacitance, the limits and the
header) are not compared here: the check `fresh` proves them to follow from these numbers.

Results go to DIR/<corner>/<cell>.json (default build/check/libchar): the measured numbers
and every probe's verdict. --reuse takes both from there and simulates only probes of
values not probed yet (the damage suite compares its damaged copies so). One line per cell
and corner, every value beyond its limit named, then a verdict line. Exit 0 when every
value agrees, 1 when any does not, 2 on an error.
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "bench", "char"))
import kit  # noqa: E402
import cellspec  # noqa: E402
import char  # noqa: E402
import liberty  # noqa: E402
import sim  # noqa: E402

OUT = os.path.join(kit.ROOT, "build", "check", "libchar")
# What each plan re-simulates: rows of (cells, corners, entry kinds). Cells: "*" every
# shipped cell, "storage" / "-storage" the cells of kind storage in cells/cells.list (the
# flip-flops and latches) / the others, or a tuple of names; corners: "*" or a tuple.
# Entry kinds: tables (the delay, transition and energy tables of the timing arcs: one job
# per input flip over the 6 x 6 grid), hidden (hidden power), capacitance, leakage, pulse
# (min_pulse_width probes), constraint (setup/hold probes). A number outside its plan is
# neither measured nor compared; the verdict line counts them. `full` is everything; `check`
# (make check) the part chosen for the CI's time (bench/char/README.md, Cost).
KINDS, job_kind, key_kind = char.KINDS, char.job_kind, char.key_kind
PLANS = {
    "full": [("*", "*", KINDS)],
    "check": [("*", "*", ("capacitance", "leakage", "pulse")),
              ("-storage", "*", ("tables", "hidden")),
              ("*", ("tt",), ("tables", "hidden")),
              (("hvdff_tg",), ("tt",), ("constraint",))],
}


def kinds_in(plan, cell, corner):
    """The entry kinds that plan re-simulates of cell at corner."""
    storage = kit.cell_entry(cell)["kind"] == "storage"
    out = set()
    for cells, corners, kinds in PLANS[plan]:
        hit = {"*": True, "storage": storage, "-storage": not storage}.get(cells) if isinstance(cells, str) \
            else cell in cells
        if hit and (corners == "*" or corner in corners):
            out |= set(kinds)
    return out


def limits(path=None):
    """The check's limits from tech/spec.tsv."""
    names = ("rel", "floor_ns", "floor_pf", "floor_pj", "floor_pw", "probe_rel", "probe_ns")
    return {n: kit.spec(f"lib.{n}", path) for n in names}


def unit_of(key):
    """(unit, floor name) of a number key as liberty.py reads them; None for a probed key."""
    head = key.split("/")[0]
    if head in ("constraint", "mpw"):
        return None
    return {"timing": ("ns", "floor_ns"), "power": ("pJ", "floor_pj"), "hidden": ("pJ", "floor_pj"),
            "cap": ("pF", "floor_pf"), "leak": ("pW", "floor_pw")}[head]


def margin(lim):
    return lambda v: max(lim["probe_rel"] * abs(v), lim["probe_ns"])


def halving_caught(key, v, lim):
    """Whether the check must see a value v of the key halved: a measured value when the
    half lies beyond its floor (|v| / 2 > floor, the relative limit being far below a half);
    a probed value when the half lies more than twice its margin from v (the boundary is
    known to the searches' step, and the probe's margin is at least that)."""
    u = unit_of(key)
    if u is None:
        return abs(v) / 2 > 2 * margin(lim)(v / 2)
    return abs(v) / 2 > max(lim["rel"] * abs(v), lim[u[1]])


def points(v):
    """[(index, value)] of a number, a 1-D or a 2-D table (index None, (j,) or (i, j))."""
    if not isinstance(v, list):
        return [(None, v)]
    if not isinstance(v[0], list):
        return [((j,), x) for j, x in enumerate(v)]
    return [((i, j), x) for i, r in enumerate(v) for j, x in enumerate(r)]


def at_text(ix):
    """A table point as the Liberty indexes it: "[i][j]", "[j]", or "" for a scalar."""
    return "".join(f"[{k}]" for k in ix or ())


def judge(committed, measured, probes, lim):
    """Compare one cell at one corner. committed, measured: {key: number or table};
    probes: {(key, point): (value, passed at value - margin, passed at value + margin)} with
    point (i, j) of a table or None. Returns (compared, probed, [failure text], worst
    relative deviation as (rel, key, index))."""
    bad, worst, n, np_ = [], (0.0, None, None), 0, 0
    for key in sorted(set(committed) | set(measured), key=str):
        u = unit_of(key)
        if u is None:
            continue
        if key not in measured:
            bad.append(f"{key}: in the Liberty, not measured by the benches")
            continue
        if key not in committed:
            bad.append(f"{key}: measured by the benches, not in the Liberty")
            continue
        pc, pm = points(committed[key]), points(measured[key])
        if [ix for ix, _ in pc] != [ix for ix, _ in pm]:
            bad.append(f"{key}: the Liberty's table has another shape than the measured one")
            continue
        unit, floor = u
        for (ix, want), (_, got) in zip(pc, pm):
            n += 1
            dev = abs(want - got)
            rel = dev / abs(got) if got else float("inf") if dev else 0.0
            if dev > max(lim["rel"] * abs(got), lim[floor]):
                bad.append(f"{key}{at_text(ix)}: Liberty {want:g}, simulated {got:.5g} {unit} "
                           f"(beyond {lim['rel'] * 100:g} % and {lim[floor]:g} {unit})")
            elif rel > worst[0] and dev > lim[floor]:
                worst = (rel, key, ix)
    for key in sorted(k for k in committed if unit_of(k) is None):
        for ix, _ in points(committed[key]):
            if (key, ix) not in probes:
                bad.append(f"{key}{at_text(ix)}: in the Liberty, not probed")
                continue
            v, lo_ok, hi_ok = probes[(key, ix)]
            np_ += 1
            m = margin(lim)(v)
            why = []
            if lo_ok is None and hi_ok is None:
                why.append(f"lies more than {m * 1e3:.3g} ps below the lower end of the search, which cannot report it")
            if lo_ok:
                why.append(f"passes at {v - m:.5g} ns (the value - {m * 1e3:.3g} ps): the boundary lies lower")
            if hi_ok is False:
                why.append(f"fails at {v + m:.5g} ns (the value + {m * 1e3:.3g} ps): the boundary lies higher")
            if why:
                bad.append(f"{key}{at_text(ix)}: Liberty {v:g} ns {' and '.join(why)}")
    for key in sorted({k for k, _ in probes}):
        if key not in committed:
            bad.append(f"{key}: probed, not in the Liberty")
    return n, np_, bad, worst


def results_path(out, corner, cell):
    return os.path.join(out, corner, cell + ".json")


def save(out, corner, cell, numbers, probes, kinds):
    path = results_path(out, corner, cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    rows = [[k, list(pt) if pt is not None else None, v, lo, hi] for (k, pt), (v, lo, hi) in sorted(
        probes.items(), key=lambda x: (x[0][0], x[0][1] or ()))]
    with open(path + ".tmp", "w") as f:
        json.dump({"kinds": sorted(kinds), "numbers": numbers, "probes": rows}, f, indent=0)
    os.replace(path + ".tmp", path)


def load(out, corner, cell):
    path = results_path(out, corner, cell)
    if not os.path.exists(path):
        raise kit.CheckError(f"--reuse: no results {kit.shown(path)} (run libchar.py without --reuse first)")
    d = json.load(open(path))
    probes = {}
    for k, pt, v, lo, hi in d["probes"]:
        probes.setdefault((k, tuple(pt) if pt is not None else None), {})[v] = (v, lo, hi)
    return d["numbers"], probes, d["kinds"]


def plan(spec, corner, committed, lim, work_root, kinds, reuse=None):
    """The jobs of one cell at one corner of the entry kinds, their decks in
    work_root/<cell>/<corner>: [(weight, name, function)]. With reuse (the stored probes
    {(key, point): {value: verdict}}), only the probe jobs of a value not probed yet."""
    if reuse is not None:
        new = {(k, ix) for k in committed if unit_of(k) is None and key_kind(k) in kinds
               for ix, _ in points(committed[k]) if char.committed_value(committed, k, ix) not in reuse.get((k, ix), {})}
        if not new:
            return []  # every probed value probed before: no bench (and no netlist) needed
    work = sim.spice.prepare_dir(os.path.join(work_root, spec.cell, corner))
    jobs = [j for j in char.jobs_for(spec, corner, committed=committed, margin=margin(lim), work=work)
            if job_kind(j[1]) in kinds]
    return jobs if reuse is None else [j for j in jobs if new & set(getattr(j[2], "probes", []))]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", action="append")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--plan", choices=sorted(PLANS), default="full")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--reuse", action="store_true", help="measured numbers and probes from --out, new probes only")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--work", help="folder of the decks (default OUT/work)")
    a = ap.parse_args()
    try:
        lim = limits()
        paths = a.lib or [liberty.committed_path(c["name"]) for c in kit.read_corners()]
        cells = a.cell or cellspec.shipped_cells()
        sizes = cellspec.lef_sizes()
        specs = {c: cellspec.Spec(c, sizes=sizes) for c in cells}  # unknown or unshipped cells fail here
        libs = []
        for p in paths:
            lib = liberty.load(p)
            corner = liberty.corner_of(lib)
            liberty.conditions_match(lib, sim.corner(corner), p)
            numbers = liberty.cell_numbers(lib, specs)
            for c in cells:
                if c not in numbers:
                    raise kit.CheckError(f"{kit.shown(p)}: no cell {c}")
            libs.append((p, corner, numbers))
        jobs, stored, kinds = [], {}, {}
        for _, corner, committed in libs:
            for c in cells:
                reuse = None
                if a.reuse:
                    stored[(c, corner)] = load(a.out, corner, c)
                    kinds[(c, corner)] = set(stored[(c, corner)][2])
                    reuse = stored[(c, corner)][1]
                else:
                    kinds[(c, corner)] = kinds_in(a.plan, c, corner)
                for w, name, f in plan(specs[c], corner, committed[c], lim, a.work or os.path.join(a.out, "work"),
                                       kinds[(c, corner)], reuse):
                    jobs.append((w, c, corner, name, f))
        jobs.sort(key=lambda j: -j[0])
        parts = {}
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(j[4]): j for j in jobs}
            for fu in cf.as_completed(futs):
                _, c, corner, _, _ = futs[fu]
                parts.setdefault((c, corner), []).append(fu.result())
        bad_cells, total, total_p, left = [], 0, 0, 0
        for p, corner, committed in libs:
            for c in cells:
                got = parts.get((c, corner), [])
                new = {(k[1], k[2]): r for part in got for k, r in part.items()
                       if isinstance(k, tuple) and k[0] == "probe"}
                ks = kinds[(c, corner)]
                if a.reuse:
                    numbers, old, _ = stored[(c, corner)]
                    probes = {k: new.get(k) or (byval[char.committed_value(committed[c], *k)] if k[0] in committed[c]
                                                else next(iter(byval.values()))) for k, byval in old.items()}
                else:
                    numbers = char.assemble(specs[c], got, arcs="tables" in ks)
                    probes = new
                    save(a.out, corner, c, numbers, probes, ks)
                inside = {k: v for k, v in committed[c].items() if key_kind(k) in ks}
                left += sum(len(points(v)) for k, v in committed[c].items() if k not in inside)
                n, np_, bad, worst = judge(inside, numbers, probes, lim)
                total += n
                total_p += np_
                head = f"libchar {c} {corner}: {n} values measured again, {np_} probed"
                if bad:
                    bad_cells.append(f"{c}/{corner}")
                    print(f"{head}: {len(bad)} beyond the limits", flush=True)
                    for b in bad:
                        print(f"  {b}", flush=True)
                else:
                    w = f"; largest deviation {worst[0] * 100:.2g} % ({worst[1]})" if worst[1] else ""
                    print(f"{head}: all agree{w}", flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    except Exception:  # a fault of this script (or of a bench) is an error, never a disagreement (exit 1)
        import traceback
        traceback.print_exc()
        sys.exit(2)
    names = ", ".join(os.path.basename(p) for p, _, _ in libs)
    outside = f"; {left} values outside the plan {a.plan} not re-simulated" if left else ""
    if bad_cells:
        print(f"libchar: {len(bad_cells)} of {len(cells) * len(libs)} cell corners of {names} disagree with "
              f"simulation: {' '.join(bad_cells)}{outside}")
        sys.exit(1)
    print(f"libchar: {len(cells)} cells x {len(libs)} corners of {names}: {total} values measured again within "
          f"{lim['rel'] * 100:g} % (or the unit's floor), {total_p} setup/hold/pulse-width values probed at "
          f"their margin: all agree{outside}")


if __name__ == "__main__":
    main()
