#!/usr/bin/env python3
"""Run the kit's full DRC deck (run_drc.py --no_density, with the extra
rule set enabled: it holds the thick-oxide rules) on a GDS and report the violations per rule.

    drc.py GDS [--topcell NAME] [--run-dir DIR] [--expect RULE]

The deck runs in the runner's single-process mode (--mp=1): its main deck with every rule
table in one KLayout, then the extra rule set. Given more workers, the runner starts one
KLayout per rule table (38 of them, each reading the layout and deriving its layers anew):
the same 591 rules and the same violations, at several times the CPU time on our layouts
(make check on 2 cores, --mp=2 against --mp=1 alone: the test block 225 s against 27 s; the
cells' contexts 129 s against 77 s; the three contexts of drc_cells.py's self-test 82 s
wall and 154 CPU-s against 22 s).
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402


def violations(lyrdb):
    """rule -> count, from a KLayout report database."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(lyrdb)
    out = {}
    for c in r.each_category():
        n = c.num_items()
        if n:
            out[c.name()] = out.get(c.name(), 0) + n
    return out


def detail(v):
    """'rule:n, ...' of {rule: count}, by rule."""
    return ", ".join(f"{k}:{n}" for k, n in sorted(v.items()))


def verdict(name, v):
    """The verdict line of a layout's {rule: count}: 'drc NAME: clean' or 'drc NAME: N
    violations: rule:n, ...'."""
    total = sum(v.values())
    return f"drc {name}: {'clean' if total == 0 else f'{total} violations: {detail(v)}'}"


def run_drc(gds, run_dir, topcell=None):
    if not os.path.exists(gds):
        raise kit.CheckError(f"layout missing: {gds} (run make first)")
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    deck = kit.kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [kit.python_eda(), deck, f"--path={gds}", "--no_density", f"--run_dir={run_dir}", "--mp=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    dbs = glob.glob(os.path.join(run_dir, "*_full.lyrdb")) or glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        tail = "\n".join(p.stdout.splitlines()[-5:])
        raise kit.CheckError(f"the kit's DRC wrote no report for {gds}:\n{tail}")
    v = {}
    for d in dbs:
        for k, n in violations(d).items():
            v[k] = v.get(k, 0) + n
    if p.returncode != 0 and not v:
        raise kit.CheckError(f"the kit's DRC failed on {gds} without a violation (exit {p.returncode})")
    return v


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir")
    ap.add_argument("--expect")
    a = ap.parse_args()
    name = os.path.splitext(os.path.basename(a.gds))[0]
    run_dir = a.run_dir or os.path.join(kit.ROOT, "build", "drc_runs", name)
    try:
        v = run_drc(a.gds, run_dir, a.topcell)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    if a.expect:
        ok = a.expect in v
        print(f"drc {name}: expected {a.expect} {'reported' if ok else 'NOT reported'} ({detail(v) or 'clean'})")
        sys.exit(0 if ok else 1)
    print(verdict(name, v))
    sys.exit(0 if not v else 1)


if __name__ == "__main__":
    main()
