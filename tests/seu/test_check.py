#!/usr/bin/env python3
"""The assertions of the SEU proof (bench/seu/check.py) and the ranges of report.py's tables,
on made-up results: no ngspice.

    python3 tests/seu/test_check.py [CASE ...]     (default: every case)

The made-up runs have two corners (tt, ss) and two pulse shapes (eq1, dexp); every item of
a verdict is planted wrong alone while the rest pass, the last of its kind where the loop
would stop early, the first where the others would hide it. Cases:
  baseline  the ceiling against seu.baseline_factor (tech/spec.tsv) x the lowest upset charge
            of hvdff_tg: the ratio exactly the factor (passes), the lowest charge one
            bisection step (2 %) higher (fails) and lower (passes), the lowest over two cases
            in both orders; the terms: an extracted netlist, a finite upset charge;
  ref       hvseila_ref must upset at Y (N hit) and Z (P hit) at every corner with at least
            one shape: each (node, hit) held with every shape at one corner alone fails (Z at
            ss, Y at ss, Z at tt), held with the first shape only passes; the verdict's range
            of the upset charges (least..greatest) in both orders;
  hold      every case of every cell holds to the ceiling: one case of the last cell not
            held, one case with a bench error, one struck node never struck, a missing cell:
            each fails; the run's ceiling exactly seu.ceiling passes, one step (1 fC) below it
            fails; the late recoveries' range in the verdict;
  clock     the clock-net test: the two-chain copies hold (one case not held fails) and every
            one-chain copy flips at every corner and shape (the last cell's copy held at
            ss dexp alone fails); the range of the flip charges in both orders;
  fault1    the reverted copy must upset: its structure check failed, or no upset, fails;
            the lowest upset charge in both orders;
  fault2    the one-chain latch flips at every corner in some holding state (ss held with
            every shape fails; a flip in a transparent state only does not count), the
            two-chain latch holds (one case not held fails) and was run at every charge that
            flipped the copy (one missing fails); the range of the flip charges in both orders;
  report    report.py's case tables: the struck-site voltage range of a cell over its cases
            (least minimum .. greatest maximum) and the bold lowest upset charge of the compact
            table, each in both orders.
Exit 0 if all pass, 1 otherwise.
"""
import copy
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import report  # noqa: E402  (first: checks/ on the path also has a report.py)
import check  # noqa: E402
import common  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
from common import kit  # noqa: E402

CORNERS, SHAPES = ("tt", "ss"), ("eq1", "dexp")
CEIL = kit.spec("seu.ceiling")
FACTOR = kit.spec("seu.baseline_factor")
HOLD = dict(name="d1c1", data=1, clk=1, hold=True, dflip=True)
OPEN = dict(name="d1c0", data=1, clk=0, hold=False, dflip=False)


def res(cell, cn, sh, node, hit="N", up=None, state="d1c1", error=None, runs=None, top=CEIL):
    """One case: upset at `up` fC (held at 0.9 x up), or held up to `top`."""
    return dict(dut=cell, corner=cn, shape=sh, state=state, node=node, hit=hit, error=error, sensitive=True,
                upset=[0.9 * up, up] if up else [None, None], qcrit=[None, None], early=[None, None],
                holds=up is None and top >= CEIL, max_q=top, wrong="V" if up else "",
                runs=runs if runs is not None else [dict(q=q, fail=False, upset=bool(up and q >= up), late=0,
                                                          recovered=False) for q in (100, top)],
                vrange=[0.0, 3.0])


def made(cells, states=(HOLD,), struck=None):
    """Results with every cell of `cells` ({cell: [case, ...]}), all corners and shapes run."""
    data = dict(meta=dict(corners=list(CORNERS), shapes=list(SHAPES), ceiling=CEIL, command="made up"),
                duts={}, missing={}, errors=[], golden={}, results=[])
    for c, rs in cells.items():
        nodes = sorted({r["node"] for r in rs})
        data["duts"][c] = dict(source="pex", states=[dict(s) for s in states], nodes=(struck or {}).get(c, nodes),
                               kind="latch", model="made.v", out="Q", sites={n: {"nmos": ["x", 0, []]} for n in nodes})
        for cn in CORNERS:
            for st in states:
                data["golden"][f"{c}|{cn}|{st['name']}"] = dict(logic={}, weak={})
        data["results"] += rs
    return data


def every(cell, nodes, up=None, **kw):
    """A case per corner, shape and (node, hit), each upset at `up` (a function of the case's
    corner, shape and node) or held."""
    return [res(cell, cn, sh, n, h, up(cn, sh, n) if up else None, **kw)
            for cn in CORNERS for sh in SHAPES for n, h in nodes]


def say(t, ok, verdict, want, what, text=None):
    good = ok == want and (text is None or text in verdict)
    t.note(good, f"{what}: {'passes' if ok else 'fails'} (want {'pass' if want else 'fail'}"
                 f"{', naming ' + repr(text) if text else ''}): {verdict}")


def case_baseline(t):
    tg = check.TG
    step = 0.02                      # the full plan's bisection step, 2 % of the charge
    q0 = CEIL / FACTOR
    for q, want, what in ((q0, True, "exactly the factor"), (q0 * (1 + step), False, "one step higher"),
                          (q0 * (1 - step), True, "one step lower")):
        rs = [res(tg, "tt", "eq1", "M1", up=q), res(tg, "ss", "dexp", "M2", up=3 * q)] + every(tg, (("M3", "P"),))
        for order in (rs, rs[::-1]):
            ok, v, _ = check.a_baseline(made({tg: order}))
            say(t, ok, v, want, f"baseline, the lowest upset charge {q:g} fC ({what}), "
                                f"{'given' if order is rs else 'reversed'} order", f"{tg} {q:g} fC")
    d = made({tg: [res(tg, "tt", "eq1", "M1", up=q0 / 2)] + every(tg, (("M3", "P"),))})
    d["duts"][tg]["source"] = "schematic"
    ok, v, _ = check.a_baseline(d)
    say(t, ok, v, False, "baseline on the schematic netlist", "not the extracted one")
    ok, v, _ = check.a_baseline(made({tg: every(tg, (("M3", "P"),))}))
    say(t, ok, v, False, "baseline with no upset charge", "no upset charge")


REF_NODES = check.VULNERABLE


def case_ref(t):
    ref = check.REF
    qs = {("tt", "Y"): 40, ("tt", "Z"): 75, ("ss", "Y"): 55, ("ss", "Z"): 90}
    rs = every(ref, REF_NODES, lambda cn, sh, n: qs[(cn, n)] * (1.5 if sh == "eq1" else 1))
    for order in (rs, rs[::-1]):
        ok, v, _ = check.a_ref(made({ref: order}))
        say(t, ok, v, True, f"ref, every (node, hit) upsets everywhere, {'given' if order is rs else 'reversed'} order",
            "(40..135 fC;")
    for cn, node in (("ss", "Z"), ("ss", "Y"), ("tt", "Z")):
        held = every(ref, REF_NODES, lambda c, sh, n: None if (c, n) == (cn, node) else qs[(c, n)])
        hit = dict(REF_NODES)[node]
        ok, v, _ = check.a_ref(made({ref: held}))
        say(t, ok, v, False, f"ref, {node} {hit} held with every shape at {cn} alone", f"{node} {hit} {cn}")
    one = every(ref, REF_NODES, lambda c, sh, n: None if (c, n, sh) == ("ss", "Z", SHAPES[0]) else qs[(c, n)])
    ok, v, _ = check.a_ref(made({ref: one}))
    say(t, ok, v, True, f"ref, Z held with {SHAPES[0]} at ss, upset with {SHAPES[1]}", f"Z P ss {SHAPES[0]}")


def case_hold(t):
    cells = ["c1", "c2"]
    nodes = (("A", "N"), ("B", "P"))
    good = {c: every(c, nodes) for c in cells}
    ok, v, _ = check.a_hold(made(good), cells)
    say(t, ok, v, True, "hold, every case of both cells held", f"hold in all {4 * len(nodes) * len(cells)} cases")
    bad = copy.deepcopy(good)
    bad["c2"][-1] = res("c2", "ss", "dexp", "B", "P", up=640)
    ok, v, _ = check.a_hold(made(bad), cells)
    say(t, ok, v, False, "hold, the last case of the last cell upset at 640 fC", "c2 ss dexp d1c1 B P: upset 640 fC")
    bad = copy.deepcopy(good)
    bad["c2"][-1] = res("c2", "ss", "dexp", "B", "P", top=CEIL - 1)
    ok, v, _ = check.a_hold(made(bad), cells)
    say(t, ok, v, False, "hold, the last case of the last cell simulated only to one step below the ceiling",
        f"only simulated to {CEIL - 1:g} fC")
    bad = copy.deepcopy(good)
    bad["c2"][-1]["error"] = "simulation failed at 300 fC"
    ok, v, _ = check.a_hold(made(bad), cells)
    say(t, ok, v, False, "hold, one case with a bench error", "simulation failed at 300 fC")
    ok, v, _ = check.a_hold(made(good, struck={"c2": ["A", "B", "C"]}), cells)
    say(t, ok, v, False, "hold, a struck node of the last cell never struck", "c2 node C: never struck")
    d = made(good)
    d["missing"]["c2"] = "not extracted"
    ok, v, _ = check.a_hold(d, cells)
    say(t, ok, v, False, "hold, the last cell missing", "required cell c2: not extracted")
    for ceil, want in ((CEIL, True), (CEIL - 1, False)):
        d = made(good)
        d["meta"]["ceiling"] = ceil
        ok, v, _ = check.a_hold(d, cells)
        say(t, ok, v, want, f"hold, the run's ceiling {ceil:g} fC (seu.ceiling {CEIL:g} fC)",
            None if want else f"ceiling {ceil:g} fC lies below")
    late = copy.deepcopy(good)
    for q, r in ((300, late["c1"][0]), (78.125, late["c1"][3]), (1000, late["c1"][5])):
        r["runs"].append(dict(q=q, fail=False, upset=False, late=1, recovered=True))
    for order in (late["c1"], late["c1"][::-1]):
        ok, v, _ = check.a_hold(made(dict(late, c1=order)), cells)
        say(t, ok, v, True, "hold, late recoveries of c1 at 300, 78.125 and 1000 fC", "c1 3 (A tt, B ss, B tt; 78.125..1000 fC)")


def clock_data(one_up, cells=("f1", "f2"), clock_up=None):
    d = {}
    for c in cells:
        d[c + check.CLOCK_SUFFIX] = every(c + check.CLOCK_SUFFIX, (("CKA", "N"), ("CKAN", "P")),
                                          clock_up(c) if clock_up else None)
        d[c + check.ONECHAIN_SUFFIX] = every(c + check.ONECHAIN_SUFFIX, (("CKA", "N"),), one_up(c))
    return made(d)


def case_clock(t):
    cells = ["f1", "f2"]
    qs = {("f1", "tt"): 300, ("f1", "ss"): 210, ("f2", "tt"): 450, ("f2", "ss"): 260}
    up = lambda c: (lambda cn, sh, n: qs[(c, cn)] * (2 if sh == "eq1" else 1))  # noqa: E731
    d = clock_data(up)
    for order in (d["results"], d["results"][::-1]):
        ok, v, _ = check.a_clock(dict(d, results=order), cells)
        say(t, ok, v, True, f"clock, every one-chain copy flips, {'given' if order is d['results'] else 'reversed'} order",
            "(210..900 fC)")
    held = lambda c: (lambda cn, sh, n: None if (c, cn, sh) == ("f2", "ss", "dexp") else qs[(c, cn)])  # noqa: E731
    ok, v, _ = check.a_clock(clock_data(held), cells)
    say(t, ok, v, False, "clock, f2's one-chain copy held at ss dexp alone", "f2_1chain ss dexp")
    bad = lambda c: (lambda cn, sh, n: 500 if (c, cn, sh, n) == ("f2", "ss", "dexp", "CKAN") else None)  # noqa: E731
    ok, v, _ = check.a_clock(clock_data(up, clock_up=bad), cells)
    say(t, ok, v, False, "clock, f2's two-chain copy upset at ss dexp CKAN alone", "f2_clock ss dexp d1c1 CKAN P: upset 500 fC")


def case_fault1(t):
    f1 = check.F1
    rs = [res(f1, "tt", "eq1", "Y", up=120), res(f1, "ss", "dexp", "Z", "P", up=80)] + \
         [res(f1, cn, sh, "Y") for cn in CORNERS for sh in SHAPES]
    for order in (rs, rs[::-1]):
        d = made({f1: order})
        d["fault1"] = dict(ok=True, text="reverted XMP7, XMN7")
        ok, v, _ = check.a_fault1(d)
        say(t, ok, v, True, f"fault1, the copy upsets, {'given' if order is rs else 'reversed'} order", "lowest 80 fC")
    d = made({f1: rs})
    d["fault1"] = dict(ok=False, text="XMP7 not found")
    ok, v, _ = check.a_fault1(d)
    say(t, ok, v, False, "fault1, the structure check failed", "XMP7 not found")
    d = made({f1: [res(f1, cn, sh, "Y") for cn in CORNERS for sh in SHAPES]})
    d["fault1"] = dict(ok=True, text="reverted XMP7, XMN7")
    ok, v, _ = check.a_fault1(d)
    say(t, ok, v, False, "fault1, the copy holds everywhere", "no finite upset charge")


def fault2_data(one_up, real_up=None, extra=(333.0,), real_runs=None):
    one, real = check.F2_ONE, check.F2_REAL
    rs = [res(one, cn, sh, "CKA", "N", one_up(cn, sh, st["name"]), state=st["name"])
          for cn in CORNERS for sh in SHAPES for st in (HOLD, OPEN)]
    rr = [res(real, cn, sh, "CKA", "N", real_up(cn, sh) if real_up else None,
              runs=[dict(q=q, fail=False, upset=False, late=0, recovered=False) for q in (real_runs or (100, 333.0, CEIL))])
          for cn in CORNERS for sh in SHAPES]
    d = made({one: rs, real: rr}, states=(HOLD, OPEN))
    d["fault2"] = dict(extra_q=list(extra))
    return d


def case_fault2(t):
    qs = {"tt": 333.0, "ss": 180.0}
    up = lambda cn, sh, st: (qs[cn] * (2 if sh == "eq1" else 1)) if st == HOLD["name"] else None  # noqa: E731
    d = fault2_data(up)
    for order in (d["results"], d["results"][::-1]):
        ok, v, _ = check.a_fault2(dict(d, results=order))
        say(t, ok, v, True, f"fault2, the copy flips at every corner, {'given' if order is d['results'] else 'reversed'} "
                            "order", "(4 of 4 holding state/corner/pulse combinations, 180..666 fC")
    held = lambda cn, sh, st: None if cn == "ss" else up(cn, sh, st)  # noqa: E731
    ok, v, _ = check.a_fault2(fault2_data(held))
    say(t, ok, v, False, "fault2, the copy held at ss with every shape", "every holding state with every pulse at ss")
    opened = lambda cn, sh, st: (180.0 if st == OPEN["name"] else None) if cn == "ss" else up(cn, sh, st)  # noqa: E731
    ok, v, _ = check.a_fault2(fault2_data(opened))
    say(t, ok, v, False, "fault2, the copy flips at ss in its transparent state only", "at ss")
    ok, v, _ = check.a_fault2(fault2_data(up, real_up=lambda cn, sh: 700 if (cn, sh) == ("ss", "dexp") else None))
    say(t, ok, v, False, "fault2, the two-chain latch upset at ss dexp alone", "does not hold")
    d = fault2_data(up, real_runs=(100, CEIL))
    ok, v, det = check.a_fault2(d)
    say(t, ok, v, False, "fault2, the two-chain latch not run at the copy's charge 333 fC",
        "not run at the copy's upset charges [333.0]")
    t.note(any(x.startswith("EXCEPTION") and "not run at the copy's upset charges [333.0]" in x for x in det),
           "fault2: the details list the case the two-chain latch was not run at 333 fC")


def case_report(t):
    c = "x"
    info = dict(source="pex", states=[dict(HOLD)], nodes=["V", "W"], kind="latch", model="made.v", out="Q",
                sites={"V": {"nmos": ["V.t0", 0, []]}, "W": {"nmos": ["W.t1", 0, []]}})
    rs = [res(c, "tt", "eq1", "V", up=150), res(c, "tt", "dexp", "V", up=120), res(c, "tt", "eq1", "W")]
    rs[0]["vrange"], rs[1]["vrange"], rs[2]["vrange"] = [-0.2, 3.4], [-0.76, 3.1], [0.1, 4.07]
    rs[0]["upset"], rs[1]["upset"] = [100, 150], [110, 120]
    for order in (rs, rs[::-1], rs[1:] + rs[:1]):
        data = dict(meta=dict(corners=["tt"], shapes=list(SHAPES), ceiling=CEIL, command="made up"),
                    duts={c: info}, golden={f"{c}|tt|d1c1": dict(logic={}, weak={})}, results=order)
        L = []
        report.detail_tables(data, L)
        line = next((x for x in L if x.startswith("Struck-site voltage")), "")
        t.note("-0.76 .. 4.07 V" in line, f"report detail table, cases in order {[r['vrange'] for r in order]}: {line[:60]}")
        L = []
        report.compact_tables(data, L)
        row = next((x for x in L if x.startswith("| d1c1 |")), "")
        t.note(row == f"| d1c1 | **120** | >{CEIL:g} |", f"report compact table, V upset at 150 and 120 fC: {row}")


CASES = {"baseline": case_baseline, "ref": case_ref, "hold": case_hold, "clock": case_clock,
         "fault1": case_fault1, "fault2": case_fault2, "report": case_report}


if __name__ == "__main__":
    named.run_tally("test_check.py", CASES, common.Tally(), "seu check", "checks of the assertions on made-up results")
