#!/usr/bin/env python3
"""The verdict of one strike run, the golden run's rail band and the figures of a case
(bench/seu/engine.py strike_run, golden_run, summarise, search, restart_timeline; dut.py
drain_sites; report.py and check.py's lowest figures), on made-up measurements: no ngspice.

    python3 tests/seu/test_judge.py [CASE ...]     (default: every case)

Cases:
  criterion  every limit of the criterion (engine.criterion_text) just inside and just past,
             one node at a time with the rest right: the output's side of VDD/2 at the second
             look (an upset at once, without late looks), a storage node's side there, the two
             looks' agreement (settled), the decided band (tech/spec.tsv seu.decided) on each
             side of VDD/2, a weak node judged by its side only, and each of these again at the
             late looks (a late recovery or an upset); the late looks are asked for exactly
             when the criterion asks (count of transients);
  spec       the looks, the band, the ceiling, the baseline factor and the rail band in use are
             the values of tech/spec.tsv, and the criterion's text names them;
  figures    the lowest figures (engine.bracket, report.lowest, check.lowest_upset,
             check.late_text's range, report.early_note, report.entry and the case's 3.0 ns
             figure) on unequal inputs in both orders: they fail when min and max change places;
  reader     tech/spec.tsv's reader refuses malformed rows with file:line (tests/cases/spec/);
  looks      the times of the looks the engine asks ngspice for, first and late, for every
             checked node: seu.look1, seu.look2, seu.late1, seu.late2 after the onset, each
             within half a step (1 ps);
  golden     the golden run's rail band (seu.rail x VDD from the nearer rail): each node just
             inside and just past it on its rail's side and beyond its rail, before the strike
             and at the last look each alone, one node off while the rest rest at their rails
             (step 0.1 mV);
  summarise  a case's figures: the greatest charge run against the ceiling exactly and one
             step (1 fC) below, in both orders; an upset case never holds; the struck site's
             least minimum and greatest maximum in every order; the converged flag (the looser
             of abs_tol and rel_tol); the nodes and charge of the lowest upset run; a
             non-monotonic case;
  search     the bisection stops at the looser of 1 fC and 2 % of the charge (an upset at
             13.3 fC, where 1 fC is the looser, and at 137.3 fC, where 2 % is);
  timeline   a restart timeline is refused when any one edge ends 1 ps after the snapshot
             (each edge alone) and accepted 1 ps before;
  sites      the struck site of a node is its sub-net with the largest drain area of the
             struck type (the larger area on the first sub-net, then on the second).
Exit 0 if all pass, 1 otherwise.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import report  # noqa: E402  (first: checks/ on the path also has a report.py)
import check  # noqa: E402
import common  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
from common import kit  # noqa: E402

VDD = 3.0
MID = VDD / 2
EPS = 1e-4
BAND = kit.spec("seu.decided") * VDD


class Dut:
    """The parts of a dut.Dut that strike_run reads: storage nodes V, W (W may be weak), output Q."""
    tl = D.STD
    out = "Q"
    store = {"V": "V", "W": "W"}
    strike = {"V": {"nmos": "V.t0"}}

    def net(self, rel):
        return "xdut." + rel.lower()


class Fake:
    """A session that answers the first looks with `early` and the late looks with `late`
    ({node: (look 1, look 2)}); records how many transients it was asked for."""

    tl = D.STD

    def __init__(self, early, late):
        self.early, self.late, self.trans, self.meas = early, late, [], []

    def tran(self, values, meas, need, tstop):
        late = tstop > D.STD.TSTOP
        self.trans.append("late" if late else "first")
        self.meas.append(list(meas))
        looks = self.late if late else self.early
        r = dict(smin=0.2, smax=3.0, qdel=-5e-14, _retries=0)
        for i, n in enumerate(E.checked_nodes(Dut())):
            r[f"b{i}"], r[f"c{i}"] = looks[n]
        return r


RIGHT = {"V": (2.9, 2.9), "W": (0.1, 0.1), "Q": (2.9, 2.9)}   # golden: V = 1, W = 0, Q = 1


def strike(early, late=None, weak=()):
    gold = dict(V=1, W=0, Q=1, _weak={n: 0.0 for n in weak})
    s = Fake(dict(RIGHT, **early), dict(RIGHT, **(late or {})))
    case = dict(tag=0, state=dict(data=1, dflip=False, clk=1), shape="dexp", node="V", hit="N")
    run = E.strike_run(s, Dut(), dict(vdd=VDD), case, 100.0, gold, [(0, "V", "N")], raw=True)
    return run, s.trans


def verdict(run):
    return "upset" if run["upset"] else ("recovered" if run["late"] else "held")


def case_criterion(t):
    """1, 2: each limit of the criterion just inside and just past; the late looks asked for
    exactly when the criterion asks."""
    cases = [
        # (what, first looks, late looks, weak nodes, verdict, transients)
        ("every node right", {}, None, (), "held", ["first"]),
        ("Q just past VDD/2 on the wrong side at the second look", {"Q": (2.9, MID - EPS)}, None, (), "upset", ["first"]),
        ("Q just inside VDD/2 at the second look (undecided), right later", {"Q": (2.9, MID + EPS)}, None, (), "recovered", ["first", "late"]),
        ("V just past VDD/2 at the second look, right later", {"V": (2.9, MID - EPS)}, None, (), "recovered", ["first", "late"]),
        ("V just past VDD/2 at the second look, still wrong later", {"V": (2.9, MID - EPS)}, {"V": (1.0, MID - EPS)}, (), "upset", ["first", "late"]),
        ("V just past VDD/2 at the first look only (not settled), right later", {"V": (MID - EPS, 2.9)}, None, (), "recovered", ["first", "late"]),
        ("V just inside VDD/2 at the first look (settled)", {"V": (MID + BAND + EPS, 2.9)}, None, (), "held", ["first"]),
        ("V just outside the decided band at the second look", {"V": (2.9, MID + BAND + EPS)}, None, (), "held", ["first"]),
        ("V just inside the decided band at the second look, right later", {"V": (2.9, MID + BAND - EPS)}, None, (), "recovered", ["first", "late"]),
        ("V inside the band at the second look and still at the late looks", {"V": (2.9, MID + BAND - EPS)}, {"V": (2.9, MID + BAND - EPS)}, (), "upset", ["first", "late"]),
        ("V inside the band at the second look, just outside it at the late looks", {"V": (2.9, MID + BAND - EPS)}, {"V": (2.9, MID + BAND + EPS)}, (), "recovered", ["first", "late"]),
        ("weak W inside the band on its side (judged by its side only)", {"W": (MID - BAND + EPS, MID - BAND + EPS)}, None, ("W",), "held", ["first"]),
        ("weak W just past VDD/2, still there later", {"W": (MID + EPS, MID + EPS)}, {"W": (MID + EPS, MID + EPS)}, ("W",), "upset", ["first", "late"]),
        ("W (not weak) inside the band on its side, right later", {"W": (MID - BAND + EPS, MID - BAND + EPS)}, None, (), "recovered", ["first", "late"]),
        ("V wrong at the second look, Q unsettled at the late looks", {"V": (1.0, 1.0)}, {"Q": (MID - EPS, 2.9)}, (), "upset", ["first", "late"]),
        ("Q wrong at the second look, every node right later (no late looks: an upset)", {"Q": (0.1, 0.1)}, {}, (), "upset", ["first"]),
    ]
    for what, early, late, weak, want, trans in cases:
        run, got_trans = strike(early, late, weak)
        t.note(verdict(run) == want and got_trans == trans,
               f"{what}: {verdict(run)} with {'+'.join(got_trans)} looks (want {want}, {'+'.join(trans)})")
        t.note(run["early"] == (want != "held" or trans == ["first", "late"]) and run["recovered"] == (want == "recovered"),
               f"{what}: early={run['early']} recovered={run['recovered']} ({run['early_nodes'] or 'clean at the first looks'})")


def case_spec(t):
    """3: the limits in use are the specification's, and the criterion names them."""
    spec = kit.read_spec()
    tl = D.STD
    for key, got in (("seu.look1", tl.TC1), ("seu.look2", tl.TC2), ("seu.late1", tl.TL1), ("seu.late2", tl.TL2)):
        t.note(abs((got - tl.T0) * 1e9 - spec[key]["value"]) < 1e-9,
               f"{key} = {spec[key]['value']:g} ns: the look lies {(got - tl.T0) * 1e9:.3f} ns after the onset")
        t.note(f"{spec[key]['value']:.1f} ns" in E.criterion_text(), f"the criterion's text names {key}")
    t.note(E.DECIDED == spec["seu.decided"]["value"] and f"{E.DECIDED * 100:g} % VDD" in E.criterion_text(),
           f"seu.decided = {spec['seu.decided']['value']:g}: engine.DECIDED {E.DECIDED:g}, named in the criterion")
    t.note(E.CEILING == spec["seu.ceiling"]["value"] and E.FULL.ceiling == E.CEILING and E.CHECK.ceiling == E.CEILING,
           f"seu.ceiling = {spec['seu.ceiling']['value']:g} fC: both plans' ceiling")
    t.note(check.FACTOR == spec["seu.baseline_factor"]["value"],
           f"seu.baseline_factor = {spec['seu.baseline_factor']['value']:g}: check.py's baseline")
    t.note(E.RAIL == spec["seu.rail"]["value"],
           f"seu.rail = {spec['seu.rail']['value']:g}: engine.RAIL {E.RAIL:g} (the golden run's rail band)")


def case_figures(t):
    """4: the lowest figures on unequal inputs, both orders."""
    runs = [dict(q=q, cross=q >= 50, upset=q >= 500, early=q >= 200, recovered=200 <= q < 500, fail=False,
                 wrong=["V"] if q >= 500 else [], unsettled=[], undecided=[], early_nodes="V" if q >= 200 else "",
                 smin=0.0, smax=3.0, qdel=q, late=int(q >= 200)) for q in (20, 50, 100, 200, 500, 1000)]
    for order in (runs, runs[::-1]):
        lo, hi = E.bracket(order, "early")
        t.note((lo, hi) == (100, 200), f"bracket of the 3.0 ns figure, runs {'ascending' if order is runs else 'descending'}: "
                                       f"({lo:g}, {hi:g}), want (100, 200)")
        out = E.summarise(dict(dut="x", corner="tt", shape="dexp", node="V", hit="N", site="V", sensitive=True,
                               state=dict(name="d1c1")), sorted(order, key=lambda r: r["q"]), None, E.FULL)
        t.note(out["early"] == [100, 200] and out["upset"] == [200, 500] and out["recovered"] == [200],
               f"summarise: 3.0 ns figure {out['early']}, upset {out['upset']}, late recoveries at {out['recovered']}")
    a, b = [100, 150], [0, 200]
    for pair in ((a, b), (b, a)):
        t.note(report.lowest(pair) == a, f"report.lowest of {pair}: {report.lowest(pair)} (want {a})")
    ca = dict(upset=[100, 150], error=None, dut="x", corner="tt", shape="dexp", state="d1c1", node="V", hit="N")
    cb = dict(ca, upset=[150, 300])
    for pair in ((ca, cb), (cb, ca)):
        q, _ = check.lowest_upset(list(pair))
        t.note(q == 150, f"check.lowest_upset in {'given' if pair[0] is ca else 'reversed'} order: {q} (want 150)")
    ea, eb = dict(ca, early=[100, 120]), dict(ca, early=[150, 200], error=None)
    for pair in ((ea, eb), (eb, ea)):
        q, r = check.lowest(list(pair), "early")
        t.note(q == 120 and r is ea, f"check.lowest of the 3.0 ns figure in {'given' if pair[0] is ea else 'reversed'} "
                                     f"order: {q} (want 120)")
    recs = [dict(ca, runs=[dict(q=q, recovered=True, fail=False)]) for q in (300, 78.125, 1000)]
    data = dict(results=recs, duts={"x": {}}, missing={}, errors=[])
    for order in (recs, recs[::-1]):
        data["results"] = order
        txt = check.late_text(data, ["x"])
        t.note("78.125..1000 fC" in txt and "x 3 " in txt, f"check.late_text, runs in {'given' if order is recs else 'reversed'} "
                                                           f"order: {txt}")
    t.note(report.early_note([200, 500], [100, 200]) == " (3.0 ns: 200)" and report.early_note([200, 500], [200, 600]) == ""
           and report.early_note(None, [100, 200]) == " (3.0 ns: 200)" and report.early_note([100, 150], None) == "",
           "report.early_note: the 3.0 ns figure shown only where it lies below the upset charge")
    rs = [dict(upset=[500, 1000], qcrit=[20, 50], early=[100, 200], error=None),
          dict(upset=[None, None], qcrit=[50, 80], early=[300, 400], error=None)]
    for order in (rs, rs[::-1]):
        t.note(report.entry(order, 1000) == "50 / **1000** (3.0 ns: 200)",
               f"report.entry over two cases: {report.entry(order, 1000)}")


def case_reader(t):
    """5: the spec reader refuses malformed rows."""
    for name, want in (("bad_fields.tsv", "bad_fields.tsv:3: want four tab-separated fields"),
                       ("bad_number.tsv", "bad_number.tsv:3: value 'ten' of seu.x is not a number"),
                       ("bad_twice.tsv", "bad_twice.tsv:4: seu.x again")):
        try:
            kit.read_spec(os.path.join(ROOT, "tests", "cases", "spec", name))
            t.note(False, f"{name}: accepted")
        except kit.CheckError as e:
            t.note(want in str(e), f"{name}: refused: {e}")
    try:
        kit.spec("seu.nothing")
        t.note(False, "an unknown limit name: accepted")
    except kit.CheckError as e:
        t.note("no limit seu.nothing" in str(e), f"an unknown limit name: {e}")


def at_times(meas, prefix):
    """{measurement name: time (s)} of the 'find ... at=' lines whose name starts with prefix."""
    out = {}
    for m in meas:
        w = m.split()
        if len(w) >= 6 and w[2].startswith(prefix) and w[-1].startswith("at="):
            out[w[2]] = float(w[-1][3:])
    return out


def case_looks(t):
    """6: the looks the engine asks ngspice for lie seu.look1, seu.look2 (first run) and
    seu.late1, seu.late2 (the late run) after the strike onset (tech/spec.tsv, read here),
    for every checked node; the figure's resolution is 1 ps (the transients' step), so each
    look must lie within half a step of its limit."""
    spec = kit.read_spec()
    s = Fake(dict(RIGHT, V=(2.9, MID - EPS)), dict(RIGHT))
    case = dict(tag=0, state=dict(data=1, dflip=False, clk=1), shape="dexp", node="V", hit="N")
    E.strike_run(s, Dut(), dict(vdd=VDD), case, 100.0, dict(V=1, W=0, Q=1, _weak={}), [(0, "V", "N")], raw=True)
    t.note(s.trans == ["first", "late"], f"a run with V wrong at the second look runs {'+'.join(s.trans)} looks")
    names = E.checked_nodes(Dut())
    for k, (run, keys) in enumerate((("first", ("seu.look1", "seu.look2")), ("late", ("seu.late1", "seu.late2")))):
        if k >= len(s.meas):
            t.note(False, f"no {run} run")
            continue
        for prefix, key in zip("bc", keys):
            want = D.STD.T0 + spec[key]["value"] * 1e-9
            got = at_times(s.meas[k], prefix)
            ok = len(got) == len(names) and all(abs(x - want) < 0.5e-12 for x in got.values())
            t.note(ok, f"{run} run: the look {key} of every checked node ({len(got)} of {len(names)}) at "
                       f"{', '.join(f'{x * 1e9:.4f}' for x in got.values())} ns, want {want * 1e9:.4f} ns "
                       f"({spec[key]['value']:g} ns after the onset at {D.STD.T0 * 1e9:g} ns)")


class GDut:
    """The parts of a dut.Dut that golden_run reads: storage nodes V (= D) and W (= !D), output Q."""
    name = "gdut"
    tl = D.STD
    out = "Q"
    store = {"V": "V", "W": "W"}
    strike = {"V": {"nmos": "V.t0"}}
    polarity = {"V": 0, "W": 1}
    weak = set()

    def net(self, rel):
        return "xdut." + rel.lower()


class GFake:
    """A golden-run session: answers {node: (before the strike, look 1, look 2)}."""
    path = os.path.join(ROOT, "made_up.sp")      # named in error messages only

    def __init__(self, volts):
        self.volts = volts

    def tran(self, values, meas, need, tstop):
        r = {}
        for i, n in enumerate(E.checked_nodes(GDut())):
            r[f"a{i}"], r[f"b{i}"], r[f"c{i}"] = self.volts[n]
        return r


def case_golden(t):
    """7: the golden run's rail band (tech/spec.tsv seu.rail x VDD from the nearer rail), on
    made-up voltages: each node (V and the output at 1, W at 0) just inside and just past the
    band on its rail's side, beyond its rail just past the band (the band is a distance on
    both sides of a rail), before the strike and at the last look each alone, one node off
    while the rest rest at their rails; the step is 0.1 mV."""
    rail = kit.spec("seu.rail") * VDD
    state = dict(name="d1c1", data=1, clk=1, dflip=False, expect=1)
    at = {"V": (VDD, VDD, VDD), "W": (0.0, 0.0, 0.0), "Q": (VDD, VDD, VDD)}

    def run(**kw):
        lv, errs = E.golden_run(GFake(dict(at, **kw)), GDut(), dict(vdd=VDD, name="tt"), state, [(0, "V", "N")])
        return lv, errs
    lv, errs = run()
    t.note(not errs and lv and (lv["V"], lv["W"], lv["Q"]) == (1, 0, 1), f"golden: every node at its rail: {errs or 'clean'}")
    cases = []
    for n, level in (("V", 1), ("W", 0), ("Q", 1)):
        base = VDD if level else 0.0
        sign = -1 if level else 1                  # toward VDD/2
        for inside in (True, False):
            v = base + sign * (rail + (-EPS if inside else EPS))
            cases.append((f"{n} {'just inside' if inside else 'just past'} the band ({v:.4f} V) throughout", n, (v, v, v), inside))
        v = base - sign * (rail + EPS)
        cases.append((f"{n} beyond its rail, just past the band ({v:.4f} V)", n, (v, v, v), False))
        v = base - sign * (rail - EPS)
        cases.append((f"{n} beyond its rail, just inside the band ({v:.4f} V)", n, (v, v, v), True))
        v = base + sign * (rail + EPS)
        cases.append((f"{n} just past the band before the strike only", n, (v, base, base), False))
        cases.append((f"{n} just past the band at the last look only", n, (base, base, v), False))
    for what, n, volts, want in cases:
        lv, errs = run(**{n: volts})
        named = all(f" {n} not at a rail" in e for e in errs)
        t.note((not errs) == want and (want or named), f"golden: {what}: {errs[0] if errs else 'clean'}")


def made_run(q, upset, smin=0.0, smax=3.0, wrong=None, early=None, cross=None):
    early = upset if early is None else early
    return dict(q=q, cross=upset if cross is None else cross, upset=upset, early=early,
                recovered=early and not upset, fail=False, wrong=wrong or (["V"] if upset else []),
                unsettled=[], undecided=[], early_nodes="V" if early else "", smin=smin, smax=smax,
                qdel=q, late=int(early), retries=0)


def summarise(runs, st=E.FULL):
    return E.summarise(dict(dut="x", corner="tt", shape="dexp", node="V", hit="N", site="V", sensitive=True,
                            state=dict(name="d1c1")), runs, None, st)


def case_summarise(t):
    """8: a case's figures (engine.summarise) on made-up runs: the charge it was simulated to
    (the greatest, in both orders) against the ceiling (tech/spec.tsv seu.ceiling) exactly and
    one step (1 fC, the bisection's abs_tol) below; a case with an upset never holds; the
    struck site's extremes (the least minimum and the greatest maximum, both orders); the
    converged flag (the bisection's stop: the looser of 1 fC and 2 % of the charge); the
    nodes and delivered charge of the lowest upset run; a non-monotonic case."""
    ceil = kit.spec("seu.ceiling")
    for top, want in ((ceil, True), (ceil - 1.0, False)):
        runs = [made_run(q, False) for q in (5, 50, 500, top)]
        for order in (runs, runs[::-1]):
            out = summarise(order)
            t.note(out["max_q"] == top and out["holds"] == want,
                   f"summarise: held to {top:g} fC (ceiling {ceil:g}), runs {'ascending' if order is runs else 'descending'}: "
                   f"max_q {out['max_q']:g}, holds {out['holds']} (want {want})")
    out = summarise([made_run(q, q >= 500) for q in (5, 50, 500, ceil)])
    t.note(out["holds"] is False and out["upset"] == [50, 500], f"summarise: an upset at 500 fC: holds {out['holds']}, upset {out['upset']}")
    runs = [made_run(5, False, -0.2, 3.3), made_run(50, False, -0.76, 3.1), made_run(500, False, 0.1, 4.07)]
    for order in (runs, runs[::-1], runs[1:] + runs[:1]):
        out = summarise(order)
        t.note(out["vrange"] == [-0.76, 4.07], f"summarise: struck-site range {out['vrange']} (want [-0.76, 4.07]), "
                                               f"runs {[r['q'] for r in order]}")
    for lo, hi, want in ((137.5, 140, True), (137, 140, False), (9.2, 10, True), (8.9, 10, False)):
        out = summarise([made_run(q, q >= hi) for q in (5, lo, hi, ceil)])
        tol = max(E.FULL.abs_tol, E.FULL.rel_tol * hi)
        t.note(out["upset_converged"] is want, f"summarise: upset bracket ({lo:g}, {hi:g}), width {hi - lo:g} against "
                                               f"{tol:g} fC: converged {out['upset_converged']} (want {want})")
    runs = [made_run(5, False), made_run(140, True, wrong=["V"]), made_run(300, True, wrong=["V", "W"]),
            made_run(500, False), made_run(ceil, True, wrong=["W"])]
    out = summarise(runs)
    t.note(out["wrong"] == "V" and out["qdel_at_upset"] == 140 and out["early_nodes"] == "V" and out["upset_nonmono"],
           f"summarise: nodes of the lowest upset run '{out['wrong']}' (want V), delivered charge {out['qdel_at_upset']} "
           f"(want 140), non-monotonic {out['upset_nonmono']} (a pass at 500 fC above the upset at 140)")


def case_search(t):
    """9: the charge search (engine.search) on a made-up cell that crosses from 60 fC, is not
    clean from 120 fC and upsets from `at`: the bisection stops at the looser of abs_tol
    (1 fC) and rel_tol (2 %) of the charge: with the upset at 13.3 fC (where 1 fC is the looser)
    and at 137.3 fC (where 2 % is)."""
    for at, want in ((13.3, (13.125, 13.75)), (137.3, (135.938, 137.5))):
        def run(q):
            return made_run(q, q >= at, early=q >= min(at, 120.0), cross=q >= min(at, 60.0))
        runs, err = E.search(run, E.FULL)
        lo, hi = E.bracket(runs, "upset")
        t.note(err is None and (lo, hi) == want, f"search: upset from {at:g} fC: bracket ({lo:g}, {hi:g}), want {want} "
                                                 f"({len(runs)} runs)")


def case_timeline(t):
    """10: a restart deck's timeline (engine.restart_timeline) is refused when any one edge of
    the state's timeline ends after the snapshot (RESTART_LEAD before the onset), each edge
    alone late by one step (1 ps) while the rest lie early, and accepted with that edge one
    step before it."""
    snap = D.STD.T0 - E.RESTART_LEAD
    early = {k: 0.1e-9 * (i + 1) for i, k in enumerate(("T1", "T2", "TDD", "T3", "T4", "TD"))}
    for k in early:
        for late, want in ((1e-12, False), (-1e-12, True)):
            tl = D.dataclasses.replace(D.STD, **dict(early, **{k: snap - D.RAMP + late}))
            try:
                r = E.restart_timeline(tl)
                ok = want and abs(r.T0 - E.RESTART_LEAD) < 1e-18
                got = "accepted"
            except E.BenchError as e:
                ok, got = not want, f"refused ({e})"
            t.note(ok, f"restart_timeline: {k} ends {late * 1e12:+g} ps from the snapshot: {got}")


def case_sites(t):
    """11: the struck site of a node (dut.drain_sites): the sub-net with the largest drain
    area of the struck type, on a made-up extracted netlist, the larger area on the first
    sub-net and on the second."""
    import tempfile
    for big in ("t0", "t1"):
        areas = {"t0": "0.5p" if big == "t0" else "0.2p", "t1": "0.5p" if big == "t1" else "0.2p"}
        text = (".subckt made A Y VDD VSS\n"
                f"XM1 S1.t0 A VSS VSS sg13_hv_nmos w=1u l=0.45u ad={areas['t0']} as=0.1p\n"
                f"XM2 S1.t1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ad={areas['t1']} as=0.1p\n"
                "XM3 S1.t2 A VDD VDD sg13_hv_pmos w=1u l=0.45u ad=0.3p as=0.1p\n"
                "XM4 Y S1.t3 VDD VDD sg13_hv_pmos w=1u l=0.45u ad=0.1p as=0.1p\n"
                "XM5 S1.t3 A VDD VDD sg13_hv_pmos w=1u l=0.45u ad=0.1p as=0.1p\n"
                ".ends made\n")
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as f:
            f.write(text)
        try:
            sites = D.drain_sites(f.name, "made", {"S1"})
        finally:
            os.remove(f.name)
        t.note(sites["S1"]["nmos"][0] == f"S1.{big}" and sites["S1"]["pmos"][0] == "S1.t2",
               f"drain_sites, the larger NMOS drain on S1.{big}: NMOS site {sites['S1']['nmos'][0]}, "
               f"PMOS site {sites['S1']['pmos'][0]} (want S1.t2, 0.3p against 0.2p)")


CASES = {"criterion": case_criterion, "spec": case_spec, "figures": case_figures, "reader": case_reader,
         "looks": case_looks, "golden": case_golden, "summarise": case_summarise, "search": case_search,
         "timeline": case_timeline, "sites": case_sites}


if __name__ == "__main__":
    named.run_tally("test_judge.py", CASES, common.Tally(), "seu judge", "checks")
