#!/usr/bin/env python3
"""The generator's budget (its target: every cell in well under one second), kept as a count.

    gen_budget.py TUFFGEN SOURCE_DIR [--limits FILE]
    gen_budget.py TUFFGEN SOURCE_DIR --bench N

1. Generates every cell of SOURCE_DIR/cells/cells.list (tuffgen --counts, into a temporary
   folder) and sums the in-cell router's A* expansions (nodes taken off its queue,
   route::Stats) over every cell: the generator's work, the same on every run and machine.
2. Scaling: generates tests/cases/big/hvbig_syn (66 devices, double height: the size the
   redundant-slave flip-flops will reach) in a copy of the sources, its expansions alone.
Each count is held to its limit in tests/cases/big/budget.tsv (or --limits FILE; the limit
and why it was chosen). The gate proves it can fail: with every limit set to the measured
count it must pass, with one limit one below it must fail. Exit 0 pass, 1 fail, 2 bad
input (one line naming the file and line).

--bench N: the generator's time as a benchmark, nothing decided (make gen-bench): both runs
N times; the minimum, median and maximum of tuffgen's own clock (build time of the cells)
and of its CPU time (user + system).
"""
import argparse
import os
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
import kit  # noqa: E402

KEYS = ("all_cells", "hvbig_syn")


def read_limits(path):
    """{key: limit} of a budget file: lines 'KEY LIMIT WHY...' ('#' comments), KEY one of KEYS."""
    if not os.path.exists(path):
        raise kit.CheckError(f"{path}: no such file")
    lim = {}
    for where, t in kit.table_rows(path):
        if len(t) < 3 or t[0] not in KEYS or not t[1].isdigit():
            raise kit.CheckError(f"{where}: want: {' | '.join(KEYS)}, a whole number of expansions, why")
        if t[0] in lim:
            raise kit.CheckError(f"{where}: {t[0]} given twice")
        lim[t[0]] = int(t[1])
    missing = [k for k in KEYS if k not in lim]
    if missing:
        raise kit.CheckError(f"{path}: no limit for {', '.join(missing)}")
    return lim


def run(cmd):
    """Run cmd; return (stdout, CPU seconds of the child). Exit 1 with its error on failure."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run(cmd, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if p.returncode != 0:
        sys.exit(f"FAIL: {' '.join(cmd)} exited {p.returncode}: {p.stderr.strip()}")
    return p.stdout, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def cell_counts(out):
    """{cell: (rounds, searches, expansions)} of the lines
    'tuffgen: NAME R rounds S searches E expansions' of --counts."""
    c = {}
    for line in out.splitlines():
        w = line.split()
        if len(w) == 8 and w[0] == "tuffgen:" and w[3] == "rounds" and w[7] == "expansions":
            c[w[1]] = (int(w[2]), int(w[4]), int(w[6]))
    return c


def build_ms(out, cell=None):
    """tuffgen's own clock: 'tuffgen: N cells built in T ms, ...', or one cell's --times line."""
    for line in out.splitlines():
        w = line.split()
        if cell is None and w[:1] == ["tuffgen:"] and w[3:5] == ["built", "in"]:
            return float(w[5])
        if cell is not None and len(w) == 4 and w[:2] == ["tuffgen:", cell] and w[3] == "ms":
            return float(w[2])
    sys.exit(f"FAIL: tuffgen printed no build time{' for ' + cell if cell else ''}")


def big_root(src, tmp):
    """A copy of the sources with tests/cases/big/hvbig_syn listed as a cell."""
    root = os.path.join(tmp, "root")
    shutil.copytree(os.path.join(src, "cells"), os.path.join(root, "cells"))
    shutil.copytree(os.path.join(src, "tech"), os.path.join(root, "tech"))
    shutil.copytree(os.path.join(src, "tests", "cases", "big", "hvbig_syn"), os.path.join(root, "cells", "hvbig_syn"))
    with open(os.path.join(root, "cells", "cells.list"), "a") as f:
        f.write("\nhvbig_syn hvbig_syn storage 2 no\n")
    return root


def gate(counts, limits):
    """The verdict: [failure texts], empty when every count is within its limit."""
    return [f"{k}: {counts[k]} expansions > limit {limits[k]}" for k in KEYS if counts[k] > limits[k]]


def measure(tuffgen, src, tmp):
    """{key: expansions} of the two runs, with the per-cell lines printed."""
    print("gen_budget: generating every cell of cells/cells.list ...", flush=True)
    out, _ = run([tuffgen, "--root", src, "--out", os.path.join(tmp, "all"), "--counts"])
    cells = cell_counts(out)
    if not cells:
        sys.exit("FAIL: tuffgen --counts printed no cell counts")
    for name, (r, s, e) in sorted(cells.items(), key=lambda kv: -kv[1][2])[:6]:
        print(f"  {name:<14} {e:9d} expansions ({s} searches, {r} rounds)")
    counts = {"all_cells": sum(e for _, _, e in cells.values())}
    print(f"gen_budget: all {len(cells)} cells: {counts['all_cells']} expansions")
    print("gen_budget: generating the 66-device synthetic cell tests/cases/big/hvbig_syn ...", flush=True)
    out, _ = run([tuffgen, "--root", big_root(src, tmp), "--out", os.path.join(tmp, "big"), "--counts", "hvbig_syn"])
    big = cell_counts(out).get("hvbig_syn")
    if big is None:
        sys.exit("FAIL: no counts printed for hvbig_syn")
    counts["hvbig_syn"] = big[2]
    print(f"gen_budget: hvbig_syn: {big[2]} expansions ({big[1]} searches, {big[0]} rounds)")
    return counts


def spread(v):
    return f"{min(v):.0f} / {statistics.median(v):.0f} / {max(v):.0f} ms"


def bench(tuffgen, src, tmp, n):
    """The benchmark: min / median / max of build time and CPU time, nothing decided."""
    root = big_root(src, tmp)
    runs = (("all cells", [tuffgen, "--root", src, "--out", os.path.join(tmp, "all")], None),
            ("hvbig_syn", [tuffgen, "--root", root, "--out", os.path.join(tmp, "big"), "--times", "hvbig_syn"], "hvbig_syn"))
    for label, cmd, cell in runs:
        ms, cpu = [], []
        for _ in range(n):
            out, c = run(cmd)
            ms.append(build_ms(out, cell))
            cpu.append(c * 1000)
        print(f"gen-bench {label}: {n} runs, build {spread(ms)}, CPU {spread(cpu)} (min / median / max)")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("tuffgen")
    ap.add_argument("src")
    ap.add_argument("--limits", help="budget file (default SOURCE_DIR/tests/cases/big/budget.tsv)")
    ap.add_argument("--bench", type=int, metavar="N", help="time N runs of each, decide nothing")
    a = ap.parse_args()
    with tempfile.TemporaryDirectory(prefix="tuff_budget_") as tmp:
        if a.bench:
            bench(a.tuffgen, a.src, tmp, a.bench)
            return
        path = a.limits or os.path.join(a.src, "tests", "cases", "big", "budget.tsv")
        try:
            limits = read_limits(path)
        except (kit.CheckError, OSError) as e:
            kit.die(str(e))
        counts = measure(a.tuffgen, a.src, tmp)
    # The gate's own cases: just inside (limit = count) passes, just past (one below) fails.
    for k in KEYS:
        inside = dict(counts)
        past = dict(counts, **{k: counts[k] - 1})
        if gate(counts, inside) or not gate(counts, past):
            sys.exit(f"FAIL: the gate itself: limit {counts[k]} for {k} must pass, {counts[k] - 1} must fail")
    print(f"gen_budget: self-test: limits at the measured counts pass, one below fails ({', '.join(KEYS)})")
    fail = gate(counts, limits)
    for k in KEYS:
        print(f"gen_budget: {k} {counts[k]} expansions, limit {limits[k]} ({path}): {'FAIL' if counts[k] > limits[k] else 'ok'}")
    if fail:
        sys.exit("FAIL: " + "; ".join(fail))
    print("gen_budget: ok")


if __name__ == "__main__":
    main()
