#!/usr/bin/env python3
"""The verdict of checks/libindep_seq.py (setup/hold, pulse widths, leakage against a bench
of their own), without simulating.

    test_libindep_seq.py [CASE ...] [--from DIR]

CASEs (default: all; each runs its part alone), on made-up numbers (no simulation):
  limits     the check's limits, and the pass tests' pushout and rail, equal the rows of
             tech/spec.tsv read here apart; every libindep_seq row is read
  tolerance  each limit of the judge (searches, leakage) one step (a hundredth of the
             allowed difference) inside and one step past, the Liberty above and below, for
             a value where the relative part counts and one where the absolute part does
  many       one value off among many that agree
  worst      the worst (largest) over a key's states taken in both orders of unequal values
             (the check would pass the best state's value if max and min changed places)
  sides      a key on one side only; a disagreement's text
  deviation  the largest difference of a cell and kind (its verdict line), in both orders
  pushout    the searches' pass test (in_time): a delay one step (a hundredth of the 10 %)
             inside libindep_seq.pushout x the reference passes, one step past fails
  ends       where Q ends (ends_at): one step (a hundredth of libindep_seq.rail) inside its
             rail passes, one step past fails, at 1 and at 0
  at_level   a held state's outputs at the model's levels (at_level): the same, below and
             above each rail
  times      the events and the end of a setup or hold run (event_times), offsets of either
             sign
The case `stored` (in the default):
- On stored results of a real run (DIR, default build/check/libindep_seq/results, written by
  `python3 checks/libindep_seq.py`): the committed Liberty of their corner, and copies of it
  damaged here, one entry each: a setup or hold value halved and doubled, the rise and fall
  constraints of one table swapped where they differ by more than the limit, a
  min_pulse_width replaced by the value of its best state, a leakage halved. Each copy must
  fail, naming the entry, by the judge and by the command (--from DIR --lib COPY); the entry
  damaged must agree in the undamaged Liberty, so the failure is the damage's.
One line per failed check, then a count; exit 0 when all hold, 1 otherwise, 2 when the stored
results are missing.
"""
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import libindep_seq as L  # noqa: E402
import liberty  # noqa: E402
import func  # noqa: E402
from tally import COUNT, FAILS, check, spec_rows  # noqa: E402,F401

WORK = os.path.join(ROOT, "build", "check", "libindep_seq", "test")


KEYS = {"setup": "constraint/D/CLK/setup_rising/rise", "pulse": "mpw/CLK/high", "leakage": "leak/!A & B"}


def limits(lim):
    rows = spec_rows()
    for name, v in lim.items():
        check(rows.get(f"libindep_seq.{name}") == v,
              f"limit {name} = {v} is tech/spec.tsv's libindep_seq.{name} ({rows.get('libindep_seq.' + name)})")
    passes = {"pushout": L.PUSHOUT, "rail": L.RAIL}
    for name, v in passes.items():
        check(rows.get(f"libindep_seq.{name}") == v,
              f"the pass tests' {name} = {v} is tech/spec.tsv's libindep_seq.{name} ({rows.get('libindep_seq.' + name)})")
    check(set(lim) | set(passes) == {k[len("libindep_seq."):] for k in rows if k.startswith("libindep_seq.")},
          "the check reads every libindep_seq row of tech/spec.tsv and no other")


def tolerance(lim):
    # each limit just inside and just past, the Liberty above and below the independent value,
    # a large value (the relative part counts) and a small one (the absolute part does)
    for kind, key in KEYS.items():
        absn, reln = ("leak_pw", "leak_rel") if kind == "leakage" else ("search_ns", "search_rel")
        for got in (1000 * lim[absn] / lim[reln], -1000 * lim[absn] / lim[reln], lim[absn] / 10):
            tol = lim[absn] + lim[reln] * abs(got)
            for sign in (1, -1):
                for frac, want in ((0.99, True), (1.01, False)):
                    lib = got + sign * frac * tol
                    bad = L.judge({key: lib}, {key: [("s", got)]}, lim)
                    check((not bad) == want and (want or bad[0]["key"] == key),
                          f"{kind}: independent {got:g}, Liberty {frac:g} x the limit "
                          f"{'above' if sign > 0 else 'below'}: {'agrees' if want else 'disagrees'} ({bad})")


def many(lim):
    # one value off among many that agree
    com, mea = {}, {}
    for k in range(20):
        for kind, key in KEYS.items():
            com[f"{key}{k}"] = 0.5 + k / 100
            mea[f"{key}{k}"] = [("s0", 0.5 + k / 100), ("s1", 0.4)]
    odd = KEYS["pulse"] + "7"
    com[odd] = mea[odd][0][1] * 2
    bad = L.judge(com, mea, lim)
    check(len(bad) == 1 and bad[0]["key"] == odd and bad[0]["state"] == "s0",
          f"one value off among {len(com)}: one disagreement, named with its state ({[b['key'] for b in bad]})")


def worst(lim):
    # the worst over the states, unequal values in both orders: the Liberty at the worst agrees,
    # at the best disagrees, whichever order the states come in
    for kind, key in KEYS.items():
        hi, lo = (0.30, 0.20) if kind != "leakage" else (30.0, 20.0)
        for states in ([("worst", hi), ("best", lo)], [("best", lo), ("worst", hi)]):
            bad = L.judge({key: hi}, {key: states}, lim)
            check(not bad, f"{kind}: Liberty at the worst state's {hi:g} of {states}: agrees")
            bad = L.judge({key: lo}, {key: states}, lim)
            check(len(bad) == 1 and bad[0]["state"] == "worst" and bad[0]["indep"] == hi,
                  f"{kind}: Liberty at the best state's {lo:g} of {states}: disagrees against the worst")
        check(L.worst([("a", -0.1), ("b", -0.3)]) == ("a", -0.1) and L.worst([("b", -0.3), ("a", -0.1)]) == ("a", -0.1),
              "the worst of negative values is the largest, in both orders")


def sides(lim):
    # a key on one side only
    bad = L.judge({KEYS["setup"]: 0.1}, {}, lim)
    check(len(bad) == 1 and bad[0]["indep"] is None and "not measured" in bad[0]["why"],
          "a Liberty entry the bench does not measure disagrees")
    bad = L.judge({}, {KEYS["leakage"]: [("s", 1.0)]}, lim)
    check(len(bad) == 1 and bad[0]["lib"] is None and "not in the Liberty" in bad[0]["why"],
          "a measured entry the Liberty lacks disagrees")
    bad = L.judge({KEYS["setup"]: 0.1}, {KEYS["setup"]: []}, lim)
    check(len(bad) == 1 and bad[0]["indep"] is None, "a key with no measured state disagrees")
    text = L.failure_text("hvdff_tg", "tt", dict(key=KEYS["pulse"], lib=0.2, indep=0.3, state="D=0", tol=0.01, why="x"))
    check(all(w in text for w in ("hvdff_tg", "tt", "CLK", "min_pulse_width_high", "0.2", "0.3", "D=0")),
          f"a disagreement names cell, corner, pin, entry, both values and the state ({text})")


def deviation(lim):
    """The largest difference of a cell and kind (its verdict line when all agree), of two keys
    in both orders, each the larger once, against each key's worst state."""
    a, b = KEYS["setup"], KEYS["setup"].replace("/rise", "/fall")
    for da, db in ((0.001, 0.003), (0.003, 0.001)):
        com = {a: 0.1 + da, b: 0.2 + db}
        mea = {a: [("s0", 0.1), ("s1", 0.05)], b: [("s0", 0.15), ("s1", 0.2)]}
        d, key = L.deviation(com, mea)
        want = a if da > db else b
        check(key == want and abs(d - max(da, db)) < 1e-12,
              f"largest difference of {da:g} and {db:g}: {max(da, db):g} at {want} ({d:g} at {key})")


def pushout(lim):
    """The searches' pass test (in_time): a capture's delay up to libindep_seq.pushout x the
    reference run's passes, one step (a hundredth of the 10 % allowed) past fails, one step
    inside passes; no capture (None) fails."""
    p = L.PUSHOUT
    for ref in (0.5e-9, 2e-9):
        for f, want in ((p - 0.001, True), (p, True), (p + 0.001, False), (1.0, True)):
            check(L.in_time(f * ref, ref) == want, f"delay {f:g} x the reference {ref * 1e9:g} ns: "
                                                   f"{'passes' if want else 'fails'}")
    check(not L.in_time(None, 0.5e-9), "no capture (Q not at its new value) fails")


def ends(lim):
    """Where a run's Q ends (ends_at): at 1 from (1 - libindep_seq.rail) x VDD up, at 0 up to
    rail x VDD; one step (a hundredth of the rail) inside each passes, one step past fails."""
    vdd, r = 3.3, L.RAIL
    for f, want in ((0.99, True), (1.01, False)):
        check(L.ends_at(([0, 1], [0, vdd - f * r * vdd]), 1, vdd) == want,
              f"Q ending {f:g} x the rail below VDD is at 1: {want}")
        check(L.ends_at(([0, 1], [vdd, f * r * vdd]), 0, vdd) == want,
              f"Q ending {f:g} x the rail above 0 is at 0: {want}")
    check(L.ends_at(([0, 1], [0, vdd * 1.05]), 1, vdd) and L.ends_at(([0, 1], [vdd, -0.05]), 0, vdd),
          "Q beyond its rail is at its level")
    check(not L.ends_at(([0, 1], [vdd, 0.0]), 1, vdd) and not L.ends_at(([0, 1], [0, vdd]), 0, vdd),
          "Q at the other rail is not at the level")


def at_level(lim):
    """A held state's operating point (at_level): an output within libindep_seq.rail x VDD of
    its model level's rail, either side of it; one step (a hundredth of the rail) inside
    passes, one step past fails, below and above each rail; other levels are taken as met."""
    vdd, r = 3.3, L.RAIL
    for f, want in ((0.99, True), (1.01, False)):
        for lv, rail in (("1", vdd), ("0", 0.0)):
            for side in (1, -1):
                v = rail + side * f * r * vdd
                check(L.at_level(v, lv, vdd) == want, f"an output at {v:.4f} V is at the model's {lv}: {want}")
    check(L.at_level(vdd / 2, "z", vdd) and L.at_level(vdd / 2, "x", vdd), "levels other than 0 and 1 are met")


def times(lim):
    """The events of a setup or hold run (event_times): the earlier of data and clock at the
    ready time, the other the offset after it, the run ending SETTLE after the later; an
    offset of either sign, for setup (clock - data) and hold (data - clock)."""
    t0 = 10e-9
    for kind in ("setup", "hold"):
        for toff in (0.3, -0.3, 0.0):
            x = toff * 1e-9
            td, tc, tstop = L.event_times(kind, t0, toff)
            off = tc - td if kind == "setup" else td - tc
            first, last = (td, tc) if td <= tc else (tc, td)
            check(abs(off - x) < 1e-18 and abs(first - t0) < 1e-18 and abs(tstop - (last + L.SETTLE)) < 1e-18,
                  f"{kind} at {toff:g} ns: data {td * 1e9:.4f} ns, clock {tc * 1e9:.4f} ns, end {tstop * 1e9:.4f} ns")


# ------------------------------------------------------------------ damaged copies
def block(text, start, head):
    """(begin, end) of the first group `head ... {` at or after start, braces matched."""
    m = re.compile(head + r"\s*\{").search(text, start)
    if not m:
        return None
    i, depth = m.end(), 1
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return m.start(), i


def blocks(text, lo, hi, head):
    out, pos = [], lo
    while True:
        b = block(text, pos, head)
        if b is None or b[0] >= hi:
            return out
        out.append(b)
        pos = b[1]


def number_span(text, lo, hi, key, order):
    """(begin, end) of the number of `key` in the cell block text[lo:hi]."""
    t = key.split("/")
    if t[0] == "leak":
        for b, e in blocks(text, lo, hi, r"leakage_power\s*\(\s*\)"):
            w = re.search(r'when\s*:\s*"([^"]*)"', text[b:e])
            if w and L.when_key(w.group(1), order) == key:
                m = re.compile(r"value\s*:\s*([-+0-9.eE]+)").search(text, b, e)
                return m.span(1)
        return None
    pb = block(text, lo, r"pin\s*\(\s*" + re.escape(t[1]) + r"\s*\)")
    if pb is None or pb[0] >= hi:
        return None
    if t[0] == "mpw":
        m = re.compile(r"min_pulse_width_" + t[2] + r"\s*:\s*([-+0-9.eE]+)").search(text, *pb)
        return m.span(1) if m else None
    for b, e in blocks(text, pb[0], pb[1], r"timing\s*\(\s*\)"):
        g = text[b:e]
        if re.search(r'related_pin\s*:\s*"' + re.escape(t[2]) + '"', g) and \
                re.search(r"timing_type\s*:\s*" + t[3] + r"\s*;", g):
            tb = block(text, b, t[4] + r"_constraint\s*\([^)]*\)")
            rows = list(re.compile(r'"([^"]*)"').finditer(text, text.index("values", tb[0]), tb[1]))
            row = rows[1]
            nums = list(re.finditer(r"[-+0-9.eE]+", row.group(1)))
            return row.start(1) + nums[1].start(), row.start(1) + nums[1].end()
    return None


def damaged(text, cell, order, edits):
    """A copy of the Liberty text with the numbers of `edits` {key: value} of one cell replaced."""
    lo, hi = block(text, 0, r"cell\s*\(\s*" + re.escape(cell) + r"\s*\)")
    spans = []
    for key, v in edits.items():
        sp = number_span(text, lo, hi, key, order)
        if sp is None:
            raise SystemExit(f"test_libindep_seq: {cell} {key} not found in the Liberty text")
        spans.append((sp, f"{v:.6g}"))
    for (b, e), s in sorted(spans, reverse=True):
        text = text[:b] + s + text[e:]
    return text


def stored(src, corner):
    """{cell: (committed values, measured)} of every cell with stored results at corner."""
    lib = liberty.load(os.path.join(ROOT, "lib", f"tuffslice_hv_{corner}.lib"))
    out = {}
    folder = os.path.join(src, corner)
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        if not name.endswith(".json"):
            continue
        d = json.load(open(os.path.join(folder, name)))
        ins, outs = func.model_ports(d["cell"])
        out[d["cell"]] = (L.lib_values(lib, d["cell"], ins + outs), L.measured_of(d["rows"], d["kinds"]), d["kinds"],
                          ins + outs)
    return out


def candidates(cells, lim):
    """The damages to apply: [(name, cell, {key: damaged value}, key that must be named)],
    each on an entry that agrees undamaged and that the damage moves past its limit."""
    out = {}

    def agrees(com, mea, key):
        return key in com and key in mea and not L.judge({key: com[key]}, {key: mea[key]}, lim)

    def caught(com, mea, key, v):
        return L.judge({key: v}, {key: mea[key]}, lim) != []
    for cell, (com, mea, kinds, _) in sorted(cells.items()):
        for key in sorted(com):
            if not agrees(com, mea, key):
                continue
            v = com[key]
            kind = L.key_kind(key)
            if kind == "setup":
                for f, name in ((0.5, "setup or hold halved"), (2.0, "setup or hold doubled")):
                    if name not in out and caught(com, mea, key, v * f):
                        out[name] = (cell, {key: v * f}, key)
                if key.endswith("/rise") and "rise/fall constraints swapped" not in out:
                    other = key[:-len("rise")] + "fall"
                    if agrees(com, mea, other) and caught(com, mea, key, com[other]) and \
                            caught(com, mea, other, v):
                        out["rise/fall constraints swapped"] = (cell, {key: com[other], other: v}, key)
            elif kind == "pulse" and "min_pulse_width of the best state" not in out:
                best = min(x for _, x in mea[key])
                if caught(com, mea, key, best):
                    out["min_pulse_width of the best state"] = (cell, {key: best}, key)
            elif kind == "leakage" and "leakage halved" not in out and caught(com, mea, key, v / 2):
                out["leakage halved"] = (cell, {key: v / 2}, key)
    return out


def on_stored(src, lim):
    corner = "tt"
    cells = stored(src, corner)
    if not cells:
        print(f"test_libindep_seq: no stored results in {os.path.relpath(src, ROOT)}/{corner} "
              "(run python3 checks/libindep_seq.py first)")
        sys.exit(2)
    nums = liberty.read_numbers(liberty.load(os.path.join(ROOT, "lib", f"tuffslice_hv_{corner}.lib")))
    for cell, (com, mea, kinds, _) in cells.items():
        for key in [k for k in sorted(com) if k.startswith("constraint/")][:1]:
            t = key.split("/")
            tab = nums[cell][f"constraint/{t[1]}/{t[2]}/{t[3].split('_')[0]}/{t[4]}"]
            check(tab[1][1] == com[key], f"{cell} {key}: the value judged is the table's [1][1] (0.15 ns x 0.15 ns)")
    wanted = ("setup or hold halved", "setup or hold doubled", "rise/fall constraints swapped",
              "min_pulse_width of the best state", "leakage halved")
    found = candidates(cells, lim)
    text = open(os.path.join(ROOT, "lib", f"tuffslice_hv_{corner}.lib")).read()
    os.makedirs(WORK, exist_ok=True)
    for name in wanted:
        check(name in found, f"an entry to damage by '{name}' (one that agrees undamaged) in the stored results")
        if name not in found:
            continue
        cell, edits, key = found[name]
        com, mea, kinds, order = cells[cell]
        before = {b["key"] for b in L.judge(com, mea, lim)}
        bad = {b["key"] for b in L.judge(dict(com, **edits), mea, lim)}
        check(key in bad and bad - before <= set(edits),
              f"{name} ({cell} {key}): the judge names the entry, and no other new one ({sorted(bad - before)})")
        copy = damaged(text, cell, order, edits)
        lib = liberty.parse(copy)
        got = L.lib_values(lib, cell, order)
        check(all(abs(got[k] - v) <= 1e-6 * max(1.0, abs(v)) for k, v in edits.items()) and
              all(got[k] == com[k] for k in com if k not in edits),
              f"{name}: the damaged copy differs from the Liberty in the damaged entries alone")
        path = os.path.join(WORK, f"damaged_{corner}.lib")
        with open(path, "w") as f:
            f.write(copy)
        kind = L.key_kind(key)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "libindep_seq.py"), "--from", src,
                            "--lib", path, "--cell", cell, "--kind", kind], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        pin, entry = L.entry_text(key)
        lines = [ln for ln in r.stdout.splitlines() if "DISAGREE" in ln]
        check(r.returncode == 1 and any(cell in ln and entry in ln and (pin == "-" or f"pin {pin} " in ln)
                                        for ln in lines),
              f"{name}: the command on the damaged copy fails naming {cell} {pin} {entry} ({lines[:3]})")


CASES = {"limits": limits, "tolerance": tolerance, "many": many, "worst": worst, "sides": sides,
         "deviation": deviation, "pushout": pushout, "ends": ends, "at_level": at_level, "times": times}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("case", nargs="*", help=f"cases (default all): {', '.join(CASES)}, stored")
    ap.add_argument("--from", dest="src", default=L.OUT)
    a = ap.parse_args()
    names = a.case or list(CASES) + ["stored"]
    for n in names:
        if n not in CASES and n != "stored":
            ap.error(f"no case {n}")
    lim = L.limits()
    for n in names:
        if n in CASES:
            CASES[n](lim)
    if "stored" in names:
        on_stored(os.path.abspath(a.src), lim)
    print(f"test_libindep_seq: {COUNT[0] - len(FAILS)} of {COUNT[0]} checks hold")
    sys.exit(1 if FAILS else 0)


if __name__ == "__main__":
    main()
