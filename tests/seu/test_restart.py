#!/usr/bin/env python3
"""The strike engine's restart (bench/seu/engine.py: every strike run starts from its state's
snapshot, RESTART_LEAD before the onset) against runs of the state's whole timeline.

    python3 tests/seu/test_restart.py [--jobs N]
    python3 tests/seu/test_restart.py --made-up     (1. alone: the judge on made-up runs, no ngspice)

Checked:
  1. the judge of agreement (agree, below) on made-up runs: every look voltage of every
     checked node (the first looks, and the late looks where the verdict asked for them),
     the struck site's extreme on its crossing side (the minimum of a node at 1, the maximum
     of a node at 0: what decides the crossing) within seu.restart_v, the delivered charge
     within seu.restart_q (tech/spec.tsv), and the same verdict (upset, late looks, late
     recovery, not clean at the first looks, crossing); each limit just inside and just
     past (steps 0.01 mV and 0.01 % of the charge), the restarted value lower and higher
     (the difference judged on both sides), the extreme of a node at 1 and at 0, the largest
     difference on the first node and on the last, and over two runs in both orders (keep_largest,
     the figures printed at the end: it fails when the greatest difference and the least change
     places). The other extreme is not judged: from
     the onset on it is the node's level before the strike, which the restart holds at the
     onset itself and a run of the whole timeline samples after its first step;
  2. real cases on the extracted netlists at ss: the golden run of the whole timeline, its
     snapshot, then each strike both ways (engine.strike_run on the golden session, and on
     the restart deck, engine.strike_session): flip-flops and latches, a weak node
     (hvpplat S3), the clock-net timeline (hvdff_rh1_clock), runs that upset and runs held by
     a late recovery, at 100 and 1000 fC; the largest differences are printed;
  3. a damaged snapshot (every node's initial condition mirrored about VDD/2: the opposite
     state) must disagree.
Work folders under build/tests/seu/restart/. Exit 0 if all pass, 1 otherwise.
"""
import argparse
import concurrent.futures as cf
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
from common import kit  # noqa: E402

TOL_V = kit.spec("seu.restart_v")
TOL_Q = kit.spec("seu.restart_q")
VERDICT = ("upset", "late", "recovered", "early", "cross")
# (cell, struck node, drain type hit, state, pulse): each hit pushes the node away from the
# value the golden run gives it (checked)
CASES = [("hvdff_rh1", "X1", "N", "d0c1", "eq1"), ("hvdff_rh1", "V", "N", "d1c1", "dexp"),
         ("hvpplat", "S3", "P", "d0c1", "eq1"), ("hvdff_rh1_clock", "CKA", "P", "d1c0", "dexp"),
         ("hvseila_ref", "Y", "N", "d1c1", "dexp"), ("hvdff_tg", "M1", "N", "d1c1", "eq1")]
CHARGES = (100.0, 1000.0)


def agree(whole, restart, level):
    """(ok, largest differences {what: (value, where)}, problems) of a restarted run against
    the run of the whole timeline; level: the struck node's golden value (0 or 1)."""
    bad, big = [], {}

    def judge(what, d, where, tol):
        if what not in big or d > big[what][0]:
            big[what] = (d, where)
        if d > tol:
            bad.append(f"{what} {where}: {d:.4g} (limit {tol:g})")
    for k in VERDICT:
        if whole[k] != restart[k]:
            bad.append(f"verdict {k}: {whole[k]} on the whole timeline, {restart[k]} restarted")
    for looks in ("v", "vl"):
        if not whole.get(looks) or not restart.get(looks):
            continue
        for n, vals in whole[looks].items():
            for i, x in enumerate(vals):
                judge("look", abs(x - restart[looks][n][i]), f"{n} {'late ' if looks == 'vl' else ''}look {i + 1}", TOL_V)
    ext = "smin" if level == 1 else "smax"
    judge("extreme", abs(whole[ext] - restart[ext]), f"site {ext}", TOL_V)
    judge("charge", abs(whole["qdel"] - restart["qdel"]) / max(abs(whole["qdel"]), 1e-9), "qdel (relative)", TOL_Q)
    return not bad, big, bad


def keep_largest(worst, big, tag):
    """Fold one run's largest differences ({what: (value, where)}, agree) into worst, which
    keeps the greatest of each kind over the runs (printed at the end, tagged)."""
    for w, (v, where) in big.items():
        if w not in worst or v > worst[w][0]:
            worst[w] = (v, f"{tag} {where}")


def made_up(t):
    """1: the judge on made-up runs, the cases placed by the limits read here from
    tech/spec.tsv (apart from the judge's TOL_V and TOL_Q)."""
    spec = kit.read_spec()
    lim_v, lim_q = spec["seu.restart_v"]["value"], spec["seu.restart_q"]["value"]
    base = dict(upset=False, late=1, recovered=True, early=True, cross=True, smin=0.4, smax=3.0, qdel=50.0,
                v={"V": [2.0, 2.5], "W": [0.1, 0.1], "Q": [2.9, 2.9]}, vl={"V": [2.9, 2.9], "W": [0.1, 0.1], "Q": [2.9, 2.9]})

    def moved(**kw):
        r = {k: (dict((n, list(v)) for n, v in x.items()) if isinstance(x, dict) else x) for k, x in base.items()}
        for k, v in kw.items():
            if k in ("v", "vl"):
                for (n, i), d in v.items():
                    r[k][n][i] += d
            else:
                r[k] = v
        return r
    small = lim_v / 10
    cases = [("identical", moved(), True)]
    for look, i in (("v", 0), ("v", 1), ("vl", 0), ("vl", 1)):
        for inside in (True, False):
            d = lim_v - 1e-5 if inside else lim_v + 1e-5
            tag = f"{'late ' if look == 'vl' else ''}look {i + 1} {'just inside' if inside else 'just past'} the limit"
            cases.append((f"V {tag}, Q by a tenth", moved(**{look: {("V", i): d, ("Q", i): small}}), inside))
            cases.append((f"Q {tag}, V by a tenth", moved(**{look: {("V", i): small, ("Q", i): -d}}), inside))
    for inside in (True, False):
        d = lim_v - 1e-5 if inside else lim_v + 1e-5
        word = "just inside" if inside else "just past"
        for sign, side in ((-1, "lower"), (1, "higher")):
            cases.append((f"crossing-side extreme (smin of a node at 1) {word}, restarted {side}",
                           moved(smin=0.4 + sign * d), inside, 1))
            cases.append((f"crossing-side extreme (smax of a node at 0) {word}, restarted {side}",
                           moved(smax=3.0 + sign * d), inside, 0))
            q = 50.0 * (1 + sign * (lim_q - 1e-4 if inside else lim_q + 1e-4))
            cases.append((f"delivered charge {word}, restarted {side}", moved(qdel=q), inside, 1))
    cases.append(("the other extreme (smax of a node at 1) 50 mV off: not judged", moved(smax=2.95), True, 1))
    cases.append(("the other extreme (smin of a node at 0) 50 mV off: not judged", moved(smin=0.45), True, 0))
    for k in VERDICT:
        cases.append((f"verdict {k} differs", moved(**{k: not base[k]}), False, 1))
    for what, r, want, *level in cases:
        ok, big, bad = agree(base, r, level[0] if level else 1)
        t.note(ok == want, f"agree, made up: {what}: {'agrees' if ok else 'disagrees'} ({'; '.join(bad) or 'none past'})")
    # the largest difference is the one reported, in both orders
    for first in ("V", "Q"):
        r = moved(v={("V", 1): 0.004 if first == "V" else 0.001, ("Q", 1): 0.001 if first == "V" else 0.004})
        _, big, _ = agree(base, r, 1)
        t.note(abs(big["look"][0] - 0.004) < 1e-12 and big["look"][1].startswith(first),
               f"agree, made up: the largest look difference is reported ({big['look'][1]} {big['look'][0]:.4f} V; "
               f"4 mV on {first}, 1 mV on the other)")
    # the largest over several runs is the one printed, in both orders
    runs = [("run a", {"look": (0.001, "V look 1"), "charge": (0.015, "qdel")}),
            ("run b", {"look": (0.004, "Q look 2"), "charge": (0.005, "qdel")})]
    for order in (runs, runs[::-1]):
        worst = {}
        for tag, big in order:
            keep_largest(worst, big, tag)
        t.note(worst == {"look": (0.004, "run b Q look 2"), "charge": (0.015, "run a qdel")},
               f"keep_largest, runs {' then '.join(tag for tag, _ in order)}: {worst}")


def dut_of(name):
    clocks = name.endswith(D.CLOCK_SUFFIX)
    return D.cell_dut(name[:-len(D.CLOCK_SUFFIX)] if clocks else name, "auto", clocks=clocks)


def real_case(k, d, cell, node, hit, state_name, shape):
    """Both runs of one case at each charge, and the damaged snapshot's run at the last:
    (case text, [(q, whole, restart)], damaged restart run, golden level, errors)."""
    corner = common.corner("ss")
    state = next(s for s in d.states if s["name"] == state_name)
    work = os.path.join(ROOT, "build", "tests", "seu", "restart", f"case{k}")
    sources = [(0, node, hit)]
    text = f"{cell} ss {shape} {state_name} {node} {hit}"
    whole = E.Session(os.path.join(work, "whole"), "deck", E.deck_text(d, corner, sources, E.CHECK.breaks), d.tl)
    out, damaged = [], None
    try:
        gold, errs = E.golden_run(whole, d, corner, state, sources)
        if not errs and (gold[node] == 1) != (hit == "N"):
            errs = [f"{node} holds {gold[node]}: the {hit} hit pushes it toward its own rail"]
        ic = None if errs else E.state_snapshot(whole, d, state)
        if ic is None:
            return text, [], None, gold[node] if gold else None, errs or ["the snapshot run failed"]
        case = dict(tag=0, state=state, shape=shape, node=node, hit=hit)
        rs = E.strike_session(os.path.join(work, "restart"), d, corner, sources, E.CHECK.breaks, ic)
        try:
            for q in CHARGES:
                out.append((q, E.strike_run(whole, d, corner, case, q, gold, sources, raw=True),
                            E.strike_run(rs, d, corner, case, q, gold, sources, raw=True)))
        finally:
            rs.close()
        if k == 0:
            vdd = corner["vdd"]
            bad_ic = {n: vdd - v for n, v in ic.items()}
            rs = E.strike_session(os.path.join(work, "damaged"), d, corner, sources, E.CHECK.breaks, bad_ic)
            try:
                damaged = E.strike_run(rs, d, corner, case, CHARGES[-1], gold, sources, raw=True)
            finally:
                rs.close()
    finally:
        whole.close()
    return text, out, damaged, gold[node], []


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--made-up", action="store_true", help="only the judge on made-up runs (1.; no ngspice)")
    a = ap.parse_args()
    t = common.Tally()
    made_up(t)
    if a.made_up:
        t.finish("seu restart", f"checks of the judge on made-up runs (limits {TOL_V * 1e3:g} mV, "
                                f"{TOL_Q * 100:g} % of the charge)")
    worst = {}
    duts = {}
    for c in CASES:      # each cell loaded once
        duts[c[0]] = duts.get(c[0]) or dut_of(c[0])
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        done = list(ex.map(lambda kc: real_case(kc[0], duts[kc[1][0]], *kc[1]), enumerate(CASES)))
    for text, runs, damaged, level, errs in done:
        if errs:
            t.note(False, f"{text}: {'; '.join(errs)}")
            continue
        for q, whole, restart in runs:
            if whole.get("fail") or restart.get("fail"):
                t.note(False, f"{text} {q:g} fC: a run failed (whole {whole.get('fail')}, restarted {restart.get('fail')})")
                continue
            ok, big, bad = agree(whole, restart, level)
            keep_largest(worst, big, f"{text} {q:g} fC")
            verdict = "upset" if whole["upset"] else ("late recovery" if whole["recovered"] else "held")
            t.note(ok, f"{text} {q:g} fC ({verdict}): restarted agrees with the whole timeline: "
                       + ("; ".join(bad) if bad else ", ".join(f"{w} {v:.3g}" for w, (v, _) in sorted(big.items()))))
        if damaged is not None:
            ok, _, bad = agree(runs[-1][1], damaged, level) if runs and not damaged.get("fail") else (True, {}, [])
            t.note(not ok, f"{text} {CHARGES[-1]:g} fC from a damaged snapshot (every initial condition mirrored "
                           f"about VDD/2): {'disagrees as required' if not ok else 'AGREES'} ({'; '.join(bad[:2])})")
    for w, (v, where) in sorted(worst.items()):
        print(f"largest {w} difference: {v:.4g} ({where})")
    t.finish("seu restart", f"checks of the restart against the whole timeline (limits {TOL_V * 1e3:g} mV, "
                            f"{TOL_Q * 100:g} % of the charge)")


if __name__ == "__main__":
    main()
