#!/usr/bin/env python3
"""The verdict of checks/libindep.py (the Liberty against the independent bench): its judge on
made-up numbers, and damaged copies of the Liberty numbers against the stored measurements of
a real run. No simulation.

    test_libindep.py [CASE ...] [--meas DIR] [--lib-dir DIR]

CASEs (default: all; each runs its part alone). Made-up numbers:
  limits      the check's limits, libindep.settle_frac and libindep.history_frac equal the
              rows of tech/spec.tsv read here apart
  units       each unit's limit one step (a hundredth of the allowed difference) inside and
              one step past, above and below, for a large value (the relative limit governs)
              and a small one (the floor governs), of either sign
  many        one value off among many (one cell, one corner, one pin, one point)
  worst       the worst over states with unequal per-state values in both orders (the largest
              must be taken: the smallest in its place fails), of negative values too; a tie
              goes to the first state
  histories   a state met by two histories (the Liberty may lie anywhere between them, not
              below the worst state's smallest nor above the largest)
  sides       an entry on one side only
  deviations  the largest deviation of a cell, corner and kind (its verdict line), in both
              orders
The bench's own pieces on made-up input (no simulation):
  walk        the walk (pair_walk) on made-up models, an AND and a D latch whose output is
              unknown at power-up: every (transition in, flip) pair between known states
              measured, each measured edge entered by a step of the way, the switching-only
              walk measuring exactly the flips that change the output, the chained walk
              measuring every step
  windows     the windows, against the Liberty's stated ones written here apart
  energy      the measurement (analyse) of made-up waveforms: the event's energy less the
              static current at its window's end over the window (a relaxing static current, a
              charge just inside the window's end and one just past it), C x VDD^2 off a
              rising output, a pin's capacitance from its source's charge, the delay and the
              transition
  levels      the measurement's own gate: an output that switches one step inside bench/func.py's
              RAIL_FRAC of its rail at the edge, and within libindep.settle_frac of its new level
              at the step's end, is measured; one step past either stops the run (each a
              hundredth of the limit; rising and falling, short of and beyond the rail)
  walks       --compare-walks: the largest difference of the two walks as a fraction of the
              allowed (either end of the band, entries in both orders, an entry one walk
              lacks), and the HISTORY_FREE note one step either side of libindep.history_frac
The case `stored` (in the default):
Stored measurements (--meas, default build/check/libindep/meas: the --out of
`checks/libindep.py`, run before this test) against the Liberty files of --lib-dir (default
lib/): the undamaged numbers give the run's verdict; then copies of the parsed numbers are
damaged, one entry at a time, among the entries that agree undamaged: a value halved, a value
doubled (a delay, a transition, an internal energy, a hidden energy, a pin capacitance, at each
corner stored), an arc's cell_rise and cell_fall swapped where they differ by more than the
limit, a pin capacitance replaced by its best state's value where the states differ by more
than the limit. Each damaged copy must fail, naming the damaged entry, and nothing else may
change. Last, the command itself: a copy of a Liberty text under build/ with one pin
capacitance replaced by its best state's value, judged with --from, must exit 1 naming it.

One line per failed check and a closing count; exit 0 when all hold, 1 otherwise, 2 when the
stored measurements are missing.
"""
import argparse
import os
import re
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # small arrays: no BLAS thread per core at import
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import libindep  # noqa: E402
from tally import COUNT, FAILS, check, spec_rows  # noqa: E402,F401

TIMING = "timing/Y/A/combinational/cell_rise@0.15,0.012"
KEYS = {"ns": [TIMING, "timing/Y/A/combinational/fall_transition@2.5,0.18"],
        "pj": ["power/Y/A/rise_power@0.15,0.012", "hidden/A/fall_power@0.15"],
        "pf": ["cap/A/rise", "cap/A/max"]}


def one(entry, lib, vals, lim, cell="c", corner="tt"):
    """The judge's failures for one entry: Liberty value lib, measured [(value, state)]."""
    return libindep.judge({(cell, corner, entry): lib}, {(cell, corner, entry): vals}, lim)


def limits(lim):
    rows = spec_rows()
    for name, v in lim.items():
        check(rows.get(f"libindep.{name}") == v,
              f"limit {name} = {v} is tech/spec.tsv's libindep.{name} ({rows.get('libindep.' + name)})")
    check(set(lim) == {f"{w}_{u}" for w in ("rel", "floor") for u in ("ns", "pj", "pf")},
          f"the check reads a relative limit and a floor for each of ns, pJ, pF ({sorted(lim)})")
    for name, v in (("settle_frac", libindep.SETTLE_FRAC), ("history_frac", libindep.HISTORY_FRAC)):
        check(rows.get(f"libindep.{name}") == v, f"libindep.{name} = {v} is tech/spec.tsv's ({rows.get('libindep.' + name)})")


def units(lim):
    # each unit: the relative limit for a large value, the floor for a small one; above and
    # below; a positive and a negative value; just inside passes, just past fails
    for unit, keys in KEYS.items():
        rel, fl = lim[f"rel_{unit}"], lim[f"floor_{unit}"]
        for key in keys:
            check(libindep.unit_of(key) == unit, f"{key} is judged in {unit}")
            for got in (100 * fl / rel, -100 * fl / rel, fl / 10, -fl / 10):
                allowed = max(rel * abs(got), fl)
                for side in (1, -1):
                    for frac, want in ((0.99, True), (1.01, False)):
                        lib = got + side * frac * allowed
                        bad = one(key, lib, [(got, "s")], lim)
                        check((not bad) == want and (want or bad[0]["entry"] == key),
                              f"{key}: independent {got:g}, Liberty {frac:g} x the allowed "
                              f"{'above' if side > 0 else 'below'} ({'floor' if allowed == fl else 'relative'}): "
                              f"{'agrees' if want else 'disagrees'} ({bad})")


def many(lim):
    # one value off among many: 2 cells x 2 corners x 2 pins x 3 points, one moved past the limit
    com, meas = {}, {}
    for cell in ("ca", "cb"):
        for corner in ("tt", "ss"):
            for pin in ("A", "B"):
                for pt in ("0.15,0.012", "2.5,0.18", "0.02,0.002"):
                    for e in (f"timing/Y/{pin}/combinational/cell_rise@{pt}", f"power/Y/{pin}/fall_power@{pt}"):
                        v = 0.1 + 0.01 * len(com)
                        com[(cell, corner, e)] = v
                        meas[(cell, corner, e)] = [(v * 0.98, "s0"), (v, "s1")]
                meas[(cell, corner, f"cap/{pin}/rise")] = [(0.01, "s0"), (0.012, "s1")]
                com[(cell, corner, f"cap/{pin}/rise")] = 0.012
    n = len(com)
    check(not libindep.judge(com, meas, lim), f"{n} values equal to their worst state agree")
    target = ("cb", "ss", "timing/Y/B/combinational/cell_rise@2.5,0.18")
    for frac, want in ((0.99, 0), (1.01, 1)):
        for side in (1, -1):
            c2 = dict(com)
            c2[target] = com[target] * (1 + side * frac * lim["rel_ns"])
            bad = libindep.judge(c2, meas, lim)
            check(len(bad) == want and (not want or (bad[0]["cell"], bad[0]["corner"], bad[0]["entry"]) == target),
                  f"one of {n} values {frac:g} x the limit {'above' if side > 0 else 'below'}: {want} disagreement(s), "
                  f"named ({[(b['cell'], b['corner'], b['entry']) for b in bad]})")
    c2 = dict(com)
    c2[("ca", "tt", "cap/A/rise")] = 0.01
    bad = libindep.judge(c2, meas, lim)
    check(len(bad) == 1 and bad[0]["entry"] == "cap/A/rise" and bad[0]["cell"] == "ca" and bad[0]["corner"] == "tt",
          f"one pin capacitance at its best state among {n} values: that one disagrees ({bad})")


def worst(lim):
    # the worst over states: unequal per-state values in both orders; the largest is meant
    for unit, keys in KEYS.items():
        key = keys[0]
        big = 100 * lim[f"floor_{unit}"] / lim[f"rel_{unit}"]
        lo_v, hi_v = big, big * (1 + 10 * lim[f"rel_{unit}"])
        for order in ((lo_v, "s_low"), (hi_v, "s_high")), ((hi_v, "s_high"), (lo_v, "s_low")):
            vals = list(order)
            check(libindep.worst(vals)[2:] == (hi_v, "s_high"),
                  f"{key}: the worst of {[v for v, _ in vals]} is the largest, state s_high")
            bad = one(key, hi_v, vals, lim)
            check(not bad, f"{key}: the Liberty at the worst state's value agrees ({[v for v, _ in vals]})")
            bad = one(key, lo_v, vals, lim)
            check(len(bad) == 1 and bad[0]["state"] == "s_high" and bad[0]["indep"] == hi_v,
                  f"{key}: the Liberty at the best state's value disagrees, naming the worst state "
                  f"({[v for v, _ in vals]}: {bad})")
        # negative values: the largest is the one nearest zero
        vals = [(-hi_v, "s_a"), (-lo_v, "s_b")]
        check(libindep.worst(vals)[2:] == (-lo_v, "s_b") and not one(key, -lo_v, vals, lim)
              and one(key, -hi_v, vals, lim), f"{key}: of negative values the largest is the worst")
    # a tie: the first state wins, at either end of the band, in both orders
    for a, b in (("s_a", "s_b"), ("s_b", "s_a")):
        got = libindep.worst([(0.5, a), (0.5, b)])
        check(got == (0.5, a, 0.5, a), f"a tie of {a} and {b}: the first, {a}, at both ends of the band ({got})")


def histories(lim):
    # a state met by two histories: the Liberty may lie between them, not below the worst
    # state's smallest value nor above its largest
    key = KEYS["ns"][0]
    r = lim["rel_ns"]
    a1, a2, b = 1.0, 1.0 + 20 * r, 1.0 + 10 * r
    for vals in ([(a1, "A"), (a2, "A"), (b, "B")], [(b, "B"), (a2, "A"), (a1, "A")]):
        lo, _, hi, s_hi = libindep.worst(vals)
        check((lo, hi, s_hi) == (b, a2, "A"), f"band of {vals}: lo {lo:g} (state B's only value), hi {hi:g} (A)")
        for lib, want in ((b, True), ((b + a2) / 2, True), (a2, True), (a1, False), (b * (1 - 1.01 * r), False),
                          (b * (1 - 0.99 * r), True), (a2 * (1 + 1.01 * r), False), (a2 * (1 + 0.99 * r), True)):
            bad = one(key, lib, vals, lim)
            check((not bad) == want, f"histories {vals}: Liberty {lib:g} {'agrees' if want else 'disagrees'} ({bad})")


def sides(lim):
    # an entry on one side only
    bad = libindep.judge({("c", "tt", TIMING): 0.1}, {}, lim)
    check(len(bad) == 1 and "no event" in bad[0]["why"], "a Liberty entry no event measures disagrees")
    bad = libindep.judge({}, {("c", "tt", TIMING): [(0.1, "s")]}, lim)
    check(len(bad) == 1 and "no such entry" in bad[0]["why"], "a measured arc the Liberty lacks disagrees")


def deviations(lim):
    """The largest deviation of a cell, corner and kind (its verdict line), of two entries in
    both orders, each the larger once; and of two kinds, each its own."""
    r = lim["rel_ns"]
    a, b = "timing/Y/A/combinational/cell_rise@0.15,0.012", "timing/Y/B/combinational/cell_rise@0.15,0.012"
    for fa, fb in ((0.3, 0.7), (0.7, 0.3)):
        com = {("c", "tt", a): 1.0 * (1 + fa * r), ("c", "tt", b): 1.0 * (1 + fb * r),
               ("c", "tt", "cap/A/rise"): 0.01}
        meas = {("c", "tt", a): [(1.0, "s")], ("c", "tt", b): [(1.0, "s")], ("c", "tt", "cap/A/rise"): [(0.01, "s")]}
        dev = libindep.deviations(com, meas, lim)
        want = a if fa > fb else b
        got = dev.get(("c", "tt", "timing"))
        check(got is not None and got[2] == want and abs(got[0] - max(fa, fb)) < 1e-6 and got[5] == 2,
              f"largest deviation of {fa:g} and {fb:g} of the allowed: {want}, 2 values ({got})")
        got = dev.get(("c", "tt", "cap"))
        check(got is not None and got[2] == "cap/A/rise" and got[0] == 0.0 and got[5] == 1,
              f"the capacitance's own line: cap/A/rise, 1 value ({got})")


# ------------------------------------------------------------------ the walk, the windows, the energy
def cover(model, n, start):
    """A cover walk of a made-up model (state after flipping variable b of vector v in state
    q: model(v, q, b)): every transition from every node it can reach again, greedily."""
    seq, st, taken = [start[0]], [start[1]], set()
    while True:
        node = (seq[-1], st[-1])
        prev, queue, goal = {node: None}, [node], None
        while queue and goal is None:
            nxt = []
            for m in queue:
                free = [b for b in range(n) if (m, b) not in taken]
                if free:
                    goal = (m, free[0])
                    break
                for b in range(n):
                    m2 = (m[0] ^ (1 << b), model(m[0], m[1], b))
                    if m2 not in prev:
                        prev[m2] = (m, b)
                        nxt.append(m2)
            queue = nxt
        if goal is None:
            return seq, st
        m, b = goal
        path = []
        while prev[m] is not None:
            m, bb = prev[m]
            path.append(bb)
        for bb in list(reversed(path)) + [b]:
            taken.add(((seq[-1], st[-1]), bb))
            st.append(model(seq[-1], st[-1], bb))
            seq.append(seq[-1] ^ (1 << bb))


def walk_made_up():
    """pair_walk on made-up models: a two-input AND (every state known from power-up) and a
    D latch (variable 0 D, variable 1 the enable; its output unknown until the enable
    opens): every measured step follows a step of the way (a 50 ps edge), every (transition
    in, flip) pair between known states is measured, and only those; the switching-only
    walk measures exactly the pairs whose flip changes the output."""
    models = {
        "AND": (lambda v, q, b: ("1",) if v ^ (1 << b) == 3 else ("0",), (0, ("0",))),
        "latch": (lambda v, q, b: (str((v ^ (1 << b)) & 1),) if (v ^ (1 << b)) & 2 else q, (0, ("x",))),
    }
    for name, (model, start) in models.items():
        seq, st = cover(model, 2, start)
        trans = {(seq[k], st[k], (seq[k] ^ seq[k + 1]).bit_length() - 1): (seq[k + 1], st[k + 1])
                 for k in range(len(seq) - 1)}
        known = lambda node: "x" not in node[1]  # noqa: E731
        check(all((v, q, b) in trans for v, q in zip(seq, st) for b in range(2) if known((v, q))),
              f"{name}: the made-up cover walk takes every flip from every known node it meets")
        for switching in (False, True):
            want = {(t, b) for t, nxt in trans.items() for b in range(2)
                    if known(t[:2]) and known(nxt) and known(trans[(nxt[0], nxt[1], b)])
                    and (not switching or trans[(nxt[0], nxt[1], b)][1] != nxt[1])}
            walk, meas = libindep.pair_walk(seq, st, 2, switching)
            nodes, moved, ok = [(walk[0], st[0])], [None], walk[0] == seq[0] and len(walk) == len(meas)
            for k in range(1, len(walk)):
                b = (walk[k] ^ walk[k - 1]).bit_length() - 1
                ok = ok and walk[k] ^ walk[k - 1] == 1 << b and (nodes[-1][0], nodes[-1][1], b) in trans
                if not ok:
                    break
                nodes.append(trans[(nodes[-1][0], nodes[-1][1], b)])
                moved.append(b)
            check(ok, f"{name}{' switching' if switching else ''}: the walk flips one variable a step along "
                      f"transitions of the model")
            got = {((nodes[k - 2][0], nodes[k - 2][1], moved[k - 1]), moved[k]) for k in range(2, len(walk)) if meas[k]}
            check(ok and got == want, f"{name}{' switching' if switching else ''}: the measured steps are the "
                  f"{len(want)} (transition in, flip) pairs (missing {sorted(want - got)}, extra {sorted(got - want)})")
            check(ok and all(not meas[k - 1] and k >= 2 for k in range(len(walk)) if meas[k]),
                  f"{name}{' switching' if switching else ''}: the step before each measured step is one of the way's")
        # chained (the full walk of a cell of HISTORY_FREE): every step from the first known
        # node on measured, every pair among them
        walk, meas = libindep.pair_walk(seq, st, 2, False, chained=True)
        nodes, moved = [(walk[0], st[0])], [None]
        for k in range(1, len(walk)):
            b = (walk[k] ^ walk[k - 1]).bit_length() - 1
            nodes.append(trans[(nodes[-1][0], nodes[-1][1], b)])
            moved.append(b)
        first = min(k for k in range(len(walk)) if meas[k])
        want = {(t, b) for t, nxt in trans.items() for b in range(2)
                if known(t[:2]) and known(nxt) and known(trans[(nxt[0], nxt[1], b)])}
        got = {((nodes[k - 2][0], nodes[k - 2][1], moved[k - 1]), moved[k]) for k in range(2, len(walk)) if meas[k]}
        check(want <= got and all(meas[first:]) and known(nodes[first - 1]),
              f"{name} chained: every step from the first known node on is measured, every pair among them "
              f"(missing {sorted(want - got)})")


def windows_made_up():
    """The windows: the Liberty's stated ones, written here apart: an event that switches an
    output, its ramp (slew / 0.8) + 4 ns + 100 ns per pF of load (+ 3 ns at ss); one that
    switches none, its ramp + 6 ns; capacitance 10 ns; the step the longest + 0.1 ns, at
    least the way's 8 ns."""
    for slew, load, corner, what in ((0.15, 0.012, "tt", {"tables", "cap", "hidden"}), (2.5, 0.18, "tt", {"tables"}),
                                     (0.02, 0.002, "tt", {"tables"}), (0.15, 0.012, "ss", {"tables", "cap", "hidden"}),
                                     (2.5, 0.18, "ss", {"tables"})):
        ramp = slew / 0.8
        table = ramp + 4 + 100 * load + (3 if corner == "ss" else 0)
        hidden = ramp + 6
        longest = max([table, hidden] + ([10.0] if "cap" in what else []))
        win, step = libindep.windows(slew, load, corner, what)
        ok = abs(win["table"] * 1e9 - table) < 1e-9 and abs(win["hidden"] * 1e9 - hidden) < 1e-9 \
            and ("cap" not in what or abs(win["cap"] * 1e9 - 10) < 1e-9) \
            and max(longest + 0.1, 8) <= step * 1e9 < max(longest + 0.1, 8) + 0.1 + 1e-9
        check(ok, f"windows at {slew} ns, {load} pF, {corner}: table {table:g} ns, hidden {hidden:g} ns, step from "
                  f"{max(longest + 0.1, 8):g} ns ({win}, {step})")


class ToyWalk:
    """A made-up walk of one input A and one output Y: power-up, a step of the way, one
    measured step (the output's levels `ys` before each)."""

    def __init__(self, ys):
        self.cell, self.ins, self.outs, self.zouts = "toy", ["A"], ["Y"], []
        self.vecs = [{"A": 0}, {"A": 1}, {"A": 0}]
        self.exp = [{"Y": y} for y in ys]
        self.meas = [False, False, True]
        self.flip = [None, ("A", None, ()), ("A", None, ())]
        self.types = {("Y", "A"): "combinational"}

    def state(self, k):
        return f"A={self.vecs[k - 1]['A']}, Y={self.exp[k - 1]['Y'].upper()}"


def energy_made_up():
    """analyse() on made-up waveforms (no simulation): the supply energy of an event is
    -VDD x the integral of I(VDD) over its window (from its edge: the input ramp + 6 ns
    when no output switches, + 4 ns + 100 ns/pF x load when one does) less VDD x the
    static current at the window's end (its mean over the last 1 ns) x the window; a
    charge just past the window's end is not the event's, one just inside is; internal
    energy takes C x VDD^2 off per rising output; a pin's capacitance is its source's
    charge over 10 ns / VDD."""
    vdd, slew, load = 3.3, 0.15, 0.012
    corner = {"name": "tt", "vdd": vdd}
    ramp = slew * 1e-9 / 0.8
    for switching in (False, True):
        what = {"tables", "cap", "hidden"}
        win, step = libindep.windows(slew, load, "tt", what)
        walk = ToyWalk(["1", "0", "1"] if switching else ["0", "0", "0"])
        t = np.arange(0, 16e-9 + step + 0.5e-12, 1e-12)
        t0 = 16e-9
        w = win["table"] if switching else win["hidden"]
        i0, i1, tau, q = 30e-6, 20e-6, 3e-9, 50e-15       # static, relaxing part, its time constant, event charge
        after = t >= t0
        supply = np.where(after, i0 + i1 * np.exp(-(t - t0) / tau), 0.0)
        pulse = lambda at, width, charge: np.interp(  # noqa: E731   (a triangle holding `charge`)
            t, [at, at + width / 2, at + width], [0.0, 2 * charge / width, 0.0], left=0.0, right=0.0)
        supply = supply + pulse(t0 + 0.1e-9, 0.5e-9, q)
        supply = supply + pulse(t0 + w - 1.6e-9, 0.1e-9, q / 5)      # inside the window, before its last 1 ns
        supply = supply + pulse(t0 + w + 0.01e-9, 0.05e-9, q * 7)    # just past its end
        y = np.zeros_like(t) if not switching else np.interp(
            t, [0, 8.1e-9, 8.3e-9, t0 + 0.1e-9, t0 + 0.3e-9, t[-1]], [vdd, vdd, 0, 0, vdd, vdd])
        if switching:
            supply = supply + pulse(t0 + 0.1e-9, 0.2e-9, load * 1e-12 * vdd)   # the load's charge
        qa = 12e-15 * vdd                                      # the pin's source: 12 fF x VDD out of A
        raw = {"time": t, "i(vdd)": -supply, "v(y)": y, "v(a)": np.zeros_like(t),
               "i(va)": pulse(t0 + 0.05e-9, 0.3e-9, qa) + pulse(t0 + 10.01e-9, 0.05e-9, qa)}
        res, static = libindep.analyse(walk, libindep.Wave(raw, "made-up"), corner, slew, {"Y": load}, step, win,
                                       ["Y"], what, False, f"{slew:g},{load:g}")
        mean_end = i0 + i1 * tau * (np.exp(-(w - 1e-9) / tau) - np.exp(-w / tau)) / 1e-9
        e = vdd * (q * 1.2 + i0 * w + i1 * tau * (1 - np.exp(-w / tau)) - mean_end * w) * 1e12
        key = "power/Y/A/rise_power@0.15,0.012" if switching else "hidden/A/fall_power@0.15"
        got = res.get(key, [(None,)])[0][0]
        check(got is not None and abs(got - e) < 1e-4 * abs(e),
              f"made-up {'switching' if switching else 'hidden'} event: energy {got} pJ, the event's charge less the "
              f"static current at the window's end over the window {e:.6g} pJ (raw integral "
              f"{vdd * (q * 1.2 + i0 * w + i1 * tau * (1 - np.exp(-w / tau))) * 1e12:.6g})")
        st = static.get(key, [(None,)])[0][0]
        check(st is not None and abs(st - vdd * mean_end * w * 1e12) < 1e-4 * st,
              f"made-up event: the static energy taken off is VDD x the end's current x the window ({st})")
        c = res.get("cap/A/fall", [(None,)])[0][0]
        check(c is not None and abs(c - 0.012) < 1e-6 * 0.012, f"made-up event: A's fall capacitance 12 fF from its "
              f"source's charge over 10 ns ({c} pF)")
        if switching:
            d = res.get("timing/Y/A/combinational/cell_rise@0.15,0.012", [(None,)])[0][0]
            tr = res.get("timing/Y/A/combinational/rise_transition@0.15,0.012", [(None,)])[0][0]
            check(d is not None and abs(d - (0.2 - ramp * 1e9 / 2)) < 1e-6 and abs(tr - 0.16) < 1e-6,
                  f"made-up event: delay 50 % to 50 % {d} ns, transition 10-90 % {tr} ns")


def levels():
    """The bench's own gate on a measured edge (analyse, made-up waveforms): an output that
    switches must sit at the model's level at the edge, within bench/func.py's RAIL_FRAC
    (func.rail) of VDD of its rail, and must have settled within libindep.settle_frac of VDD of its new
    level at the end of the step, else the run stops with an error; for each limit one step
    (a hundredth of it) inside passes and one step past stops, a rising and a falling output,
    and for the settling an output short of its rail and one beyond it."""
    vdd, slew, load = 3.3, 0.15, 0.012
    corner = {"name": "tt", "vdd": vdd}
    win, step = libindep.windows(slew, load, "tt", set())
    t0 = 16e-9
    t = np.arange(0, t0 + step + 0.5e-12, 1e-12)

    def stops(ys, v_before, v_after):
        y = np.interp(t, [0, t0, t0 + 0.2e-9, t[-1]], [v_before, v_before, v_after, v_after])
        raw = {"time": t, "i(vdd)": np.zeros_like(t), "v(y)": y}
        try:
            libindep.analyse(ToyWalk(ys), libindep.Wave(raw, "made-up"), corner, slew, {"Y": load}, step, win, [],
                             set(), False, f"{slew:g},{load:g}")
        except libindep.kit.CheckError:
            return True
        return False
    rail, settle = libindep.RAIL_FRAC * vdd, libindep.SETTLE_FRAC * vdd
    for frac, want in ((0.99, False), (1.01, True)):
        for ys, before, after in ((["1", "0", "1"], frac * rail, vdd), (["0", "1", "0"], vdd - frac * rail, 0.0)):
            check(stops(ys, before, after) == want, f"{ys[1]} -> {ys[2]}: the output {before:.4f} V at the edge "
                  f"({frac:g} x RAIL_FRAC of VDD from its rail): {'stops' if want else 'measured'}")
        for ys, before, after in ((["1", "0", "1"], 0.0, vdd - frac * settle), (["1", "0", "1"], 0.0, vdd + frac * settle),
                                  (["0", "1", "0"], vdd, frac * settle), (["0", "1", "0"], vdd, -frac * settle)):
            check(stops(ys, before, after) == want, f"{ys[1]} -> {ys[2]}: the output {after:.4f} V at the step's end "
                  f"({frac:g} x libindep.settle_frac of VDD from its rail): {'stops' if want else 'measured'}")


def walks(lim):
    """--compare-walks: the largest difference between the two walks as a fraction of its
    allowed difference (libindep.rel_<unit> of the hi entered by the way, or the floor), of
    either end of the band, over entries in both orders, each the larger once; an entry one
    walk lacks; and the note on HISTORY_FREE one step (a hundredth of libindep.history_frac)
    either side of it, for a cell in the list and one not."""
    r, fl = lim["rel_ns"], lim["floor_ns"]
    a, b = "timing/Y/A/combinational/cell_rise@0.15,0.012", "timing/Y/B/combinational/cell_rise@0.15,0.012"
    for fa, fb in ((0.3, 0.7), (0.7, 0.3)):
        # a: the hi end moves (one state, 1 ns: the relative part allows r ns); b: the lo end
        # alone (one state met by two histories, its smaller value moving; 1.1 floors: the
        # floor allows fl)
        way = {a: [(1.0, "s")], b: [(fl / 10, "p"), (fl / 10 + fl, "p")]}
        chained = {a: [(1.0 + fa * r, "s")], b: [(fl / 10 + fb * fl, "p"), (fl / 10 + fl, "p")]}
        frac, entry, hi0, hi1 = libindep.walks_difference(way, chained, lim)
        want = a if fa > fb else b
        check(entry == want and abs(frac - max(fa, fb)) < 1e-6,
              f"walks differing by {fa:g} (hi of {a[7:10]}) and {fb:g} (lo of {b[7:10]}) of the allowed: "
              f"{max(fa, fb):g} at {want} ({frac:.6g} at {entry})")
    frac, entry, _, _ = libindep.walks_difference({a: [(1.0, "s")]}, {a: [(1.0, "s")], b: [(1.0, "s")]}, lim)
    check(frac == float("inf") and entry == b, f"an entry the way's walk lacks: infinite at it ({frac}, {entry})")
    h = libindep.HISTORY_FRAC
    free = sorted(libindep.HISTORY_FREE)[0]
    for cell, inside in ((free, True), ("no_such_cell", False)):
        for f, below in ((0.99, True), (1.01, False)):
            note = libindep.history_note(cell, f * h)
            should = "" if below == inside else (" (it should be)" if below else " (it should not be)")
            want = f"{'in' if inside else 'not in'} HISTORY_FREE{should}"
            check(note == want, f"{cell} at {f:g} x libindep.history_frac: '{want}' ({note!r})")


# ------------------------------------------------------------------ stored measurements
def stored(meas, lib_dir):
    """(committed, measured) of every corner and cell the stored run holds."""
    corners = [c for c in ("tt", "ss", "ff") if os.path.isdir(os.path.join(meas, c))]
    committed, measured = {}, {}
    for corner in corners:
        cells = sorted(f[:-5] for f in os.listdir(os.path.join(meas, corner)) if f.endswith(".json"))
        lib = os.path.join(lib_dir, f"tuffslice_hv_{corner}.lib")
        c, nums = libindep.committed_numbers(lib, cells, libindep.points_of(corner))
        if c != corner:
            raise SystemExit(f"test_libindep: {lib} is of corner {c}, not {corner}")
        committed.update(nums)
        for cell in cells:
            for e, v in libindep.load_stored(meas, corner, cell).items():
                measured[(cell, corner, e)] = v
    return corners, committed, measured


def fail_keys(fails):
    return {(f["cell"], f["corner"], f["entry"]) for f in fails}


DAMAGED = {}


def damaged(committed, measured, lim, base, edits, what, kind):
    """Judge a copy of the numbers with edits {key: value}: every edited key must fail and
    nothing else change."""
    DAMAGED[kind] = DAMAGED.get(kind, 0) + 1
    c2 = dict(committed)
    c2.update(edits)
    got = fail_keys(libindep.judge(c2, measured, lim))
    check(got - base == set(edits) and base - got == set(),
          f"{what}: the damaged entries {sorted(edits)} disagree, nothing else changes "
          f"(new: {sorted(got - base)}, gone: {sorted(base - got)})")


def real_run(meas, lib_dir, lim):
    corners, committed, measured = stored(meas, lib_dir)
    base = fail_keys(libindep.judge(committed, measured, lim))
    agree = sorted(k for k in committed if k in measured and k not in base)
    print(f"test_libindep: stored run {os.path.relpath(meas, ROOT)}: {len(committed)} Liberty values at "
          f"{', '.join(corners)}, {len(base)} disagree undamaged, {len(agree)} agree")
    # halved and doubled: per corner, the first agreeing entry of each kind whose change is past the limit
    for corner in corners:
        for kind, pattern in (("delay", "/cell_"), ("transition", "_transition"), ("energy", "power/"),
                              ("hidden", "hidden/"), ("capacitance", "cap/")):
            for factor in (0.5, 2.0):
                pick = None
                for k in agree:
                    if k[1] != corner or pattern not in k[2]:
                        continue
                    u = libindep.unit_of(k[2])
                    v = committed[k]
                    if abs(v) * abs(factor - 1) > 2 * max(lim[f"rel_{u}"] * abs(v), lim[f"floor_{u}"]):
                        pick = k
                        break
                if pick is None and kind in ("delay", "transition", "energy", "capacitance"):
                    check(False, f"{corner}: no agreeing {kind} to damage")
                    continue
                if pick is not None:
                    damaged(committed, measured, lim, base, {pick: committed[pick] * factor},
                            f"{corner} {pick[0]} {pick[2]} x {factor:g}", "halved" if factor < 1 else "doubled")
    # rise/fall swapped: every arc (at every point) whose cell_rise and cell_fall both agree and
    # differ by more than the limit, the first of each corner
    for corner in corners:
        n = 0
        for k in agree:
            if k[1] != corner or "/cell_rise@" not in k[2]:
                continue
            kf = (k[0], k[1], k[2].replace("/cell_rise@", "/cell_fall@"))
            if kf not in agree:
                continue
            r, f = committed[k], committed[kf]
            if abs(r - f) > 2 * max(lim["rel_ns"] * max(abs(r), abs(f)), lim["floor_ns"]):
                damaged(committed, measured, lim, base, {k: f, kf: r}, f"{corner} {k[0]} {k[2]} and cell_fall swapped",
                        "rise/fall swapped")
                n += 1
                if n == 2:
                    break
        check(n > 0, f"{corner}: an arc whose cell_rise and cell_fall differ past the limit to swap")
    # a pin capacitance at its best state: every pin whose states differ past the limit
    n = 0
    for k in agree:
        if not k[2].startswith("cap/") or k[2].endswith("/max"):
            continue
        least = {}
        for v, s in measured[k]:
            least[s] = min(v, least.get(s, v))
        best = min(least.values())
        u = "pf"
        if committed[k] - best > 2 * max(lim[f"rel_{u}"] * abs(committed[k]), lim[f"floor_{u}"]):
            damaged(committed, measured, lim, base, {k: best}, f"{k[1]} {k[0]} {k[2]} at its best state {best:g} pF",
                    "capacitance at its best state")
            n += 1
    check(n > 0, "a pin whose capacitance differs between states past the limit")
    print("test_libindep: damaged copies judged: " + ", ".join(f"{n} {k}" for k, n in DAMAGED.items()))
    return corners


def command(meas, lib_dir, corners):
    """The command on a damaged copy of a Liberty text: the pin capacitance of the first pin
    (at the first stored corner) whose states differ past the limit, replaced by its best
    state's value in rise_capacitance."""
    lim = libindep.limits()
    corner = corners[0]
    src = os.path.join(lib_dir, f"tuffslice_hv_{corner}.lib")
    cells = sorted(f[:-5] for f in os.listdir(os.path.join(meas, corner)) if f.endswith(".json"))
    pick = None
    for cell in cells:
        for e, vals in sorted(libindep.load_stored(meas, corner, cell).items()):
            if e.startswith("cap/") and e.endswith("/rise"):
                least = {}
                for v, s in vals:
                    least[s] = min(v, least.get(s, v))
                lo, hi = min(least.values()), libindep.worst(vals)[2]
                if hi - lo > 2 * max(lim["rel_pf"] * hi, lim["floor_pf"]):
                    pick = (cell, e.split("/")[1], lo)
                    break
        if pick:
            break
    if pick is None:
        check(False, f"{corner}: no pin with a state-dependent capacitance for the command test")
        return
    cell, pin, best = pick
    text = open(src).read()
    m = re.search(r"\n  cell \(" + re.escape(cell) + r"\) \{", text)
    p = re.compile(r"\n    pin \(" + re.escape(pin) + r"\) \{.*?\n    \}", re.S).search(text, m.end())
    block = p.group(0)
    new = re.sub(r"rise_capacitance : [^;]+;", f"rise_capacitance : {best:.5g};", block, count=1)
    out_dir = os.path.join(ROOT, "build", "check", "libindep", "test")
    os.makedirs(out_dir, exist_ok=True)
    dst = os.path.join(out_dir, f"tuffslice_hv_{corner}.lib")
    with open(dst, "w") as f:
        f.write(text[:p.start()] + new + text[p.end():])
    argv = [sys.executable, os.path.join(ROOT, "checks", "libindep.py"), "--from", meas, "--lib", dst]
    for c in cells:
        argv += ["--cell", c]
    r = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    named = f"  {cell} {corner} cap/{pin}/rise:"
    print(f"test_libindep: the command on {os.path.relpath(dst, ROOT)}, {cell} {pin} rise_capacitance {best:.5g} pF")
    check(r.returncode == 1 and named in r.stdout,
          f"libindep.py --from on a copy with {cell} {pin} rise_capacitance at its best state ({best:g} pF): "
          f"exit 1 naming it (exit {r.returncode}; {r.stdout.strip().splitlines()[-1:]})")
    argv[argv.index(dst)] = src
    r0 = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    check(named not in r0.stdout, f"the undamaged {os.path.relpath(src, ROOT)} does not name {cell} cap/{pin}/rise")


CASES = {"limits": limits, "units": units, "many": many, "worst": worst, "histories": histories, "sides": sides,
         "deviations": deviations, "walk": lambda lim: walk_made_up(), "windows": lambda lim: windows_made_up(),
         "energy": lambda lim: energy_made_up(), "levels": lambda lim: levels(), "walks": walks}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("case", nargs="*", help=f"cases (default all): {', '.join(CASES)}, stored")
    ap.add_argument("--meas", default=libindep.OUT)
    ap.add_argument("--lib-dir", default=os.path.join(ROOT, "lib"))
    a = ap.parse_args()
    names = a.case or list(CASES) + ["stored"]
    for n in names:
        if n not in CASES and n != "stored":
            ap.error(f"no case {n}")
    lim = libindep.limits()
    for n in names:
        if n in CASES:
            CASES[n](lim)
    if "stored" in names:
        if not os.path.isdir(a.meas):
            print(f"test_libindep: no stored measurements in {a.meas} (run checks/libindep.py first)")
            sys.exit(2)
        corners = real_run(a.meas, a.lib_dir, lim)
        command(a.meas, a.lib_dir, corners)
    print(f"test_libindep: {COUNT[0] - len(FAILS)} of {COUNT[0]} checks hold")
    sys.exit(1 if FAILS else 0)


if __name__ == "__main__":
    main()
