#!/usr/bin/env python3
"""Known-answer strike cases run through the project's SEU engine (bench/seu) and judged by
the criterion the SEU report states.

    python3 tests/seu/test_cases.py [--jobs N] [--report reports/seu.md] [CASE.tsv ...]
    python3 tests/seu/test_cases.py --self-test     (the judge on made-up volts only, no ngspice)

Default: every tests/fixtures/*/case.tsv whose header row is the strike-case header
  cell corner DATA CLK node hit pulse source charge_fC expected
(tab-separated, '#' comments). Each row is one strike with its answer from a bench written
apart from bench/seu (its own decks, parser and judge): the cell on its extraction, the
corner (tech/corners.tsv), the state (DATA, CLK), the struck node and drain type (N or P),
the pulse (bench/seu/pulses.py SHAPES), the source model (pulses.SOURCES: the project's
cut-off source or the ideal current), the nominal charge (fC) and the answer at the second
look (seu.look2 of tech/spec.tsv, 3.0 ns after the onset):
  wrong@<t>ns the struck node on the wrong side of VDD/2 at that look, which must lie <t> ns
              after the onset, the output on the right side at both first looks;
  held        every storage node and the output on the right side at that look.
(A case file's comment may say 'held' at 2.5 and 3.0 ns; the bench that gave the answers
judged the side at 3.0 ns: its threshold for V of hvdff_rh1 at ss with the ideal source,
93.4 fC, is where this engine finds V at VDD/2 at 3.0 ns (92.2 fC), while V is still at about
1.1 V, on the wrong side, at 2.5 ns.)
An answer is met when the engine shows it at the look moved toward the answer by at most
seu.case_look_tol (wrong: the struck node still wrong that much before the look; held: every
node right that much after it): two benches whose sources differ in detail place a slowly
recovering node a few tens of ps apart, while a factor 2 of charge moves it much more. The
judge of that (known_answer) is checked first on made-up voltages just inside and just past
it, on each side, and the moved looks against seu.case_look_tol read from tech/spec.tsv
(--self-test: that alone).
For every row the engine runs the golden run on the state's whole timeline and takes its
snapshot (engine.golden_run, engine.state_snapshot), then the strike on the restart deck of
that snapshot, as every plan of seu.py does (engine.strike_session, engine.strike_run), then
the same strike to the moved looks, and the test checks:
  1. the known answer, on the voltages the engine measured (judged here), printing the
     voltage at the look itself beside it;
  2. the engine's verdict (upset, late looks, late recovery) is the verdict of the criterion
     the report states, applied here by a judge of its own to the measured voltages of every
     look (the limits from tech/spec.tsv);
  3. the report states that criterion and accounts for these runs: the report's Method
     carries engine.criterion_text() word for word and its hold assertion the criterion's
     short form; report.py's Late recoveries, written for these runs, lists every run held by
     a late recovery with its charge; and where a row with the project's cut-off source is
     held only by a late recovery, the report lists late recoveries of that cell, corner,
     pulse, state, node and hit (a corner the report's run record does not cover is said
     in a note line, not looked for). Damaged copies of the report (the criterion changed by
     one word, the hold assertion without it, a listed case removed) must fail these checks.
A fixture copied from the shared cases folder is compared with its origin there when the
shared folder lies beside the repository (a copy that drifted fails).
Work folders under build/tests/seu/cases/ (one per row). Exit 0 if all pass, 1 otherwise, 2 on
unusable input.
"""
import argparse
import concurrent.futures as cf
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import report  # noqa: E402  (first: checks/ on the path also has a report.py)
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
import pulses  # noqa: E402
from common import kit  # noqa: E402

COLUMNS = ["cell", "corner", "DATA", "CLK", "node", "hit", "pulse", "source", "charge_fC", "expected"]
DECIDED = kit.spec("seu.decided")   # the criterion's band, read here apart from the engine


def read_cases(path):
    """Rows of one case file as dicts (with 'where'); None when its header is not the
    strike-case header (another kind of fixture)."""
    rows, header = [], None
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.startswith("#"):
            continue
        t = line.rstrip("\n").split("\t")
        if header is None:
            if t != COLUMNS:
                return None
            header = t
            continue
        where = f"{kit.shown(path)}:{n}"
        if len(t) != len(COLUMNS):
            raise kit.CheckError(f"{where}: want {len(COLUMNS)} tab-separated fields ({' '.join(COLUMNS)})")
        r = dict(zip(COLUMNS, t), where=where)
        if r["DATA"] not in ("0", "1") or r["CLK"] not in ("0", "1") or r["hit"] not in ("N", "P"):
            raise kit.CheckError(f"{where}: DATA and CLK are 0 or 1, hit N or P")
        if r["pulse"] not in pulses.SHAPES or r["source"] not in pulses.SOURCES:
            raise kit.CheckError(f"{where}: pulse one of {', '.join(pulses.SHAPES)}, source one of {', '.join(pulses.SOURCES)}")
        try:
            r["q"] = float(r["charge_fC"])
        except ValueError:
            raise kit.CheckError(f"{where}: charge '{r['charge_fC']}' is not a number")
        m = re.fullmatch(r"wrong@([0-9.]+)ns", r["expected"])
        if r["expected"] != "held" and not m:
            raise kit.CheckError(f"{where}: expected 'held' or 'wrong@<t>ns', not '{r['expected']}'")
        r["look_ns"] = float(m.group(1)) if m else None
        rows.append(r)
    if header is None:
        return None
    return rows


def moved_looks(tol_s):
    """(before, after): the second look moved earlier and later by the tolerance (s)."""
    return D.STD.TC2 - tol_s, D.STD.TC2 + tol_s


def known_answer(expected, node, out, gold, first, moved, vdd):
    """(met, text) of one row's answer. first: {node: [look 1, look 2]} volts; moved: {node:
    [look 2 - tol, look 2 + tol]}. wrong: the struck node on the wrong side at look 2 - tol
    and the output right at both first looks; held: every node and the output right at
    look 2 + tol."""
    side = lambda v: 1 if v > vdd / 2 else 0  # noqa: E731
    if expected == "held":
        bad = [n for n, (_, after) in moved.items() if side(after) != gold[n]]
        return not bad, ("every node and the output right after the look"
                         + (f" (wrong: {', '.join(bad)})" if bad else ""))
    before = moved[node][0]
    out_ok = all(side(v) == gold[out] for v in first[out])
    return side(before) != gold[node] and out_ok, (f"{node} = {before:.3f} V before the look (holds {gold[node]}), "
                                                   f"{out} right at both first looks: {out_ok}")


def self_test(t, tol_s, vdd):
    """known_answer just inside and just past its limits, on each side, on made-up volts; the
    moved looks lie seu.case_look_tol (read here from tech/spec.tsv) before and after the
    second look, each side within a hundredth of a ps (the looks' resolution is 1 ps)."""
    eps = 1e-3
    gold = dict(V=1, W=0, Q=1, _weak={})
    ok_first = {"V": [0.1, 1.0], "W": [0.1, 0.1], "Q": [2.9, 2.9]}
    want = kit.read_spec()["seu.case_look_tol"]["value"] * 1e-9
    before, after = moved_looks(tol_s)
    t.note(abs(tol_s - want) < 1e-15, f"the tolerance in use is seu.case_look_tol, {want * 1e12:.0f} ps")
    t.note(abs((D.STD.TC2 - before) - want) < 1e-14,
           f"the look for 'wrong' lies {(D.STD.TC2 - before) * 1e12:.2f} ps before the second look (want {want * 1e12:.0f})")
    t.note(abs((after - D.STD.TC2) - want) < 1e-14,
           f"the look for 'held' lies {(after - D.STD.TC2) * 1e12:.2f} ps after the second look (want {want * 1e12:.0f})")
    cases = [("wrong", {"V": [vdd / 2 - eps, 2.9], "W": [0.1, 0.1], "Q": [2.9, 2.9]}, ok_first, True,
              "struck node just below VDD/2 before the look"),
             ("wrong", {"V": [vdd / 2 + eps, 2.9], "W": [0.1, 0.1], "Q": [2.9, 2.9]}, ok_first, False,
              "struck node just above VDD/2 before the look"),
             ("wrong", {"V": [0.1, 0.1], "W": [0.1, 0.1], "Q": [2.9, 2.9]},
              dict(ok_first, Q=[2.9, vdd / 2 - eps]), False, "output just wrong at the second of the first looks"),
             ("held", {"V": [1.0, vdd / 2 + eps], "W": [0.1, vdd / 2 - eps], "Q": [2.9, 2.9]}, ok_first, True,
              "every node just on its side after the look"),
             ("held", {"V": [1.0, vdd / 2 - eps], "W": [0.1, 0.1], "Q": [2.9, 2.9]}, ok_first, False,
              "struck node just below VDD/2 after the look"),
             ("held", {"V": [2.9, 2.9], "W": [0.1, vdd / 2 + eps], "Q": [2.9, 2.9]}, ok_first, False,
              "another node just past VDD/2 after the look")]
    for exp, moved, first, want, what in cases:
        got, _ = known_answer(exp, "V", "Q", gold, first, moved, vdd)
        t.note(got == want, f"known_answer self-test, {exp}: {what}: {'met' if got else 'not met'}")


def run_row(k, r, duts, tol_s):
    """Golden run and snapshot of one row on its own ngspice session, the strike on the
    restart deck, then the same strike to the moved looks: (row, golden, run, moved volts)."""
    d = duts[r["cell"]]
    corner = common.corner(r["corner"])
    state = next(s for s in d.states if s["data"] == int(r["DATA"]) and s["clk"] == int(r["CLK"]))
    sources = [(0, r["node"], r["hit"])]
    work = os.path.join(ROOT, "build", "tests", "seu", "cases", f"row{k}")
    sess = E.Session(os.path.join(work, "golden"), "deck", E.deck_text(d, corner, sources, E.FULL.breaks, r["source"]),
                     d.tl)
    try:
        gold, errs = E.golden_run(sess, d, corner, state, sources)
        ic = None if errs else E.state_snapshot(sess, d, state)
    finally:
        sess.close()
    if errs or ic is None:
        return r, None, errs or [f"row {k}: the snapshot run for the restart failed"], None
    sess = E.strike_session(work, d, corner, sources, E.FULL.breaks, ic, r["source"])
    try:
        case = dict(tag=0, state=state, shape=r["pulse"], node=r["node"], hit=r["hit"])
        run = E.strike_run(sess, d, corner, case, r["q"], gold, sources, raw=True)
        if run.get("fail"):
            return r, gold, run, None
        names = E.checked_nodes(d)
        vals = {"ctl_q0": r["q"], **E.state_values(state), **E.shape_values(r["pulse"])}
        # the moved looks in the restart deck's time (its strike onset at sess.tl.T0)
        looks = tuple(x - d.tl.T0 + sess.tl.T0 for x in moved_looks(tol_s))
        m = sess.tran(vals, E.look_meas(d, names, looks, sess.tl), [f"{c}{i}" for i in range(len(names)) for c in "bc"],
                      looks[1] + 0.02e-9)
        if "_fail" in m:
            return r, gold, dict(fail=True), None
        return r, gold, run, {n: [m[f"b{i}"], m[f"c{i}"]] for i, n in enumerate(names)}
    finally:
        sess.close()


def own_verdict(run, gold, out, vdd):
    """The stated criterion (engine.criterion_text), applied here to the measured voltages:
    'upset', 'held' or 'recovered' (held by the late looks); 'no late looks' when the
    criterion asks for them and the run has none."""
    side = lambda v: 1 if v > vdd / 2 else 0  # noqa: E731
    band = DECIDED * vdd

    def clean(looks):
        for n, (a, b) in looks.items():
            if side(b) != gold[n] or side(a) != side(b):
                return False
            if abs(b - vdd / 2) <= band and n not in gold["_weak"]:
                return False
        return True
    if side(run["v"][out][1]) != gold[out]:
        return "upset"
    if clean(run["v"]):
        return "held"
    if not run.get("vl"):
        return "no late looks"
    return "recovered" if clean(run["vl"]) else "upset"


def engine_verdict(run):
    if run["upset"]:
        return "upset"
    return "recovered" if run["late"] else "held"


def report_checks(text, rep, recovered):
    """[(ok, message)]: the report's Method carries the engine's criterion word for word, its
    hold assertion the short form, and its Late recoveries list every case of `recovered`."""
    out = [(E.criterion_text() in text, f"{rep}: its Method states the engine's criterion word for word")]
    hold = next((l for l in text.splitlines() if l.startswith("* seu hold:")), "")
    out.append((E.criterion_short() in hold, f"{rep}: its hold assertion states the criterion: {hold[:120]}"))
    late = text.split("## Late recoveries", 1)[1].split("\n## ", 1)[0] if "## Late recoveries" in text else ""
    for res in recovered:
        key = f"* {res['dut']} {res['corner']} {res['shape']} {res['state']} {res['node']} {res['hit']}:"
        out.append((key in late, f"{rep}: Late recoveries lists {key[2:-1]} (a row of the cases holds only by a "
                                 f"late recovery there)"))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cases", nargs="*")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", default=os.path.join(ROOT, "reports", "seu.md"))
    ap.add_argument("--self-test", action="store_true",
                    help="only the judge's self-test on made-up volts (no ngspice), at the first corner's VDD")
    a = ap.parse_args()
    t = common.Tally()
    if a.self_test:
        self_test(t, kit.spec("seu.case_look_tol") * 1e-9, kit.read_corners()[0]["vdd"])
        t.finish("seu cases", "checks of the known-answer judge on made-up volts")
    try:
        paths = a.cases or sorted(glob.glob(os.path.join(ROOT, "tests", "fixtures", "*", "case.tsv")))
        rows = []
        for p in paths:
            rs = read_cases(p)
            if rs is None:
                if a.cases:
                    raise kit.CheckError(f"{kit.shown(p)}: no strike-case header ({' '.join(COLUMNS)})")
                continue
            if not rs:
                raise kit.CheckError(f"{kit.shown(p)}: no case row")
            rows += rs
            same = kit.same_as_origin(p) if os.path.abspath(p).startswith(os.path.join(ROOT, "tests", "fixtures")) else None
            if same is not None:
                t.note(same, f"{kit.shown(p)}: the copy equals its origin in the shared cases folder")
        if not rows:
            raise kit.CheckError("no strike-case file found (tests/fixtures/*/case.tsv)")
        look2 = (D.STD.TC2 - D.STD.T0) * 1e9
        for r in rows:
            if r["look_ns"] is not None and abs(r["look_ns"] - look2) > 1e-9:
                raise kit.CheckError(f"{r['where']}: the answer is at {r['look_ns']:g} ns; the second look "
                                     f"(tech/spec.tsv seu.look2) is {look2:g} ns after the onset")
        duts = {c: D.cell_dut(c) for c in sorted({r["cell"] for r in rows})}
        report_text = open(a.report).read() if os.path.exists(a.report) else None
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    tol = kit.spec("seu.case_look_tol") * 1e-9
    self_test(t, tol, common.corner(rows[0]["corner"])["vdd"])
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        done = list(ex.map(lambda kr: run_row(kr[0], kr[1], duts, tol), enumerate(rows)))
    results, cut_recovered = {}, {}
    for r, gold, run, moved in done:
        d = duts[r["cell"]]
        vdd = common.corner(r["corner"])["vdd"]
        tag = (f"{r['where']} {r['cell']} {r['corner']} d{r['DATA']}c{r['CLK']} {r['node']} {r['hit']} "
               f"{r['pulse']} {r['source']} {r['q']:g} fC")
        if gold is None:
            t.note(False, f"{tag}: golden run: {'; '.join(run)}")
            continue
        if run.get("fail"):
            t.note(False, f"{tag}: the strike run failed in ngspice")
            continue
        out = d.out
        ok, text = known_answer("held" if r["expected"] == "held" else "wrong", r["node"], out, gold,
                                run["v"], moved, vdd)
        at = ", ".join(f"{n} {run['v'][n][1]:.3f} V" for n in (r["node"], out))
        t.note(ok, f"{tag}: known answer {r['expected']} (within {tol * 1e12:.0f} ps of the look): {text}; "
                   f"at the look itself {at}")
        mine, eng = own_verdict(run, gold, out, vdd), engine_verdict(run)
        t.note(mine == eng, f"{tag}: the engine's verdict '{eng}' is the stated criterion's '{mine}'"
                            + (f" (not clean at {look2:.1f} ns: {run['early_nodes']})" if run["early"] else ""))
        case = dict(dut=r["cell"], corner=r["corner"], shape=r["pulse"], state=f"d{r['DATA']}c{r['CLK']}",
                    node=r["node"], hit=r["hit"])
        key = tuple(case.values())
        res = results.setdefault(key, dict(case, error=None, runs=[]))
        res["runs"].append(run)
        if r["source"] == "cutoff" and run.get("recovered"):
            cut_recovered[key] = res
    # the report's accounting of these runs: every late recovery listed with its charge
    data = dict(duts={c: {} for c in duts}, results=list(results.values()))
    L = []
    report.late_section(data, L)
    text = "\n".join(L)
    for res in results.values():
        for x in res["runs"]:
            if x.get("recovered"):
                line = next((l for l in L if l.startswith(f"* {res['dut']} {res['corner']} {res['shape']} "
                                                          f"{res['state']} {res['node']} {res['hit']}:")), "")
                q = f"{x['q']:g}"
                t.note(re.search(rf"[: ]{re.escape(q)}[, ]", line) is not None,
                       f"report.py's Late recoveries lists {res['dut']} {res['corner']} {res['state']} "
                       f"{res['node']} {res['hit']} at {x['q']:g} fC: {line or 'no line'}")
    t.note("Late recoveries" in text, "report.py writes the section Late recoveries")
    # the committed report states the criterion the engine applies and lists such runs; the
    # same checks first on damaged copies of it, each of which must fail
    rep = kit.shown(a.report)
    if report_text is None:
        t.note(False, f"{rep}: missing (make seu writes it, make reports copies it)")
    else:
        # the report's run record is the project's cut-off source at its corners: a late
        # recovery of a row with that source must be listed there, where it covers the corner
        recovered = []
        for res in cut_recovered.values():
            if f"**{res['dut']}, {res['corner']}**" in report_text:
                recovered.append(res)
            else:
                print(f"note: {res['dut']} at {res['corner']} is not in {rep}'s run record: its late recovery "
                      "there is not looked for in the report")
        damaged = [("its Method's criterion with one word changed",
                    report_text.replace(E.criterion_text(), E.criterion_text().replace("late looks", "later looks"))),
                   ("its hold assertion without the criterion", report_text.replace(E.criterion_short(), "upset"))]
        if recovered:
            r0 = recovered[0]
            key = f"* {r0['dut']} {r0['corner']} {r0['shape']} {r0['state']} {r0['node']} {r0['hit']}:"
            damaged.append(("its Late recoveries without " + key[2:-1],
                            "\n".join(l for l in report_text.splitlines() if not l.startswith(key))))
        for what, text in damaged:
            bad = [msg for ok, msg in report_checks(text, rep, recovered) if not ok]
            t.note(bool(bad) and text != report_text, f"a copy of {rep} with {what} fails: {bad[0] if bad else 'passed'}")
        for ok, msg in report_checks(report_text, rep, recovered):
            t.note(ok, msg)
    t.finish("seu cases", f"checks ({len(rows)} known-answer strikes)")


if __name__ == "__main__":
    main()
