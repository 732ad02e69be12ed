#!/usr/bin/env python3
"""The verdict of one strike run and the figures of a case (bench/seu/engine.py strike_run,
summarise; report.py and check.py's lowest figures), on made-up measurements: no ngspice.

    python3 tests/seu/test_judge.py

Checked:
  1. every limit of the criterion (engine.criterion_text) just inside and just past, one
     node at a time with the rest right: the output's side of VDD/2 at the second look (an
     upset at once, without late looks), a storage node's side there, the two looks' agreement
     (settled), the decided band (tech/spec.tsv seu.decided), a weak node judged by its side
     only, and each of these again at the late looks (a late recovery or an upset);
  2. the late looks are asked for exactly when the criterion asks (count of transients);
  3. the looks, the band, the ceiling and the baseline factor in use are the values of
     tech/spec.tsv, and the criterion's text names them;
  4. the lowest figures (engine.bracket, report.lowest, check.lowest_upset, report.early_note
     and the case's 3.0 ns figure) on unequal inputs in both orders: they fail when min and
     max change places;
  5. tech/spec.tsv's reader refuses malformed rows with file:line (tests/cases/spec/).
Exit 0 if all pass, 1 otherwise.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import report  # noqa: E402  (first: checks/ on the path also has a report.py)
import check  # noqa: E402
import common  # noqa: E402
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
        self.early, self.late, self.trans = early, late, []

    def tran(self, values, meas, need, tstop):
        late = tstop > D.STD.TSTOP
        self.trans.append("late" if late else "first")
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


def main():
    t = common.Tally()
    # 1, 2: each limit just inside and just past, at the first looks and at the late looks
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
    # 3: the limits in use are the specification's, and the criterion names them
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
    # 4: lowest figures on unequal inputs, both orders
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
    # 5: the spec reader refuses malformed rows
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
    t.finish("seu judge", "checks (the run verdict at each limit, figures in both orders, spec values)")


if __name__ == "__main__":
    main()
