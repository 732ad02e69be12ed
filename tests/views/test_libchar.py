#!/usr/bin/env python3
"""The verdict of checks/libchar.py on made-up numbers (no simulation), and the command on
stored results.

    test_libchar.py [CASE ...]

CASEs (default: all of them; each names the part it runs):
  limits   the check's limits equal the rows of tech/spec.tsv read here apart
  units    every unit's limit (lib.rel; lib.floor_ns, floor_pj, floor_pf, floor_pw) one step
           (a hundredth of the limit) inside and one step past, the Liberty above and below,
           for a large value (the relative limit governs) and a small one (the floor does),
           of either sign
  table    one point of a 6 x 6 table off (each corner of the table, and inside), halved and
           doubled, among 35 equal: one disagreement, named
  keys     one number off among several of every unit, the last in the judge's order
  sides    a key on one side only
  largest  the largest deviation reported, in both orders of two keys
  probes   every kind of probe verdict (fail below, pass above) at one point among 24 good,
           and at one key among two
  margin   the probe margin m(v) = max(lib.probe_rel x |v|, lib.probe_ns): its value where the
           relative part governs and where the absolute part does, either sign
  gate     the whole probe gate on a made-up search whose boundary lies one step (a hundredth
           of the margin) inside and past v - m and v + m: the probes are placed by
           bench/char/char.py (probe_points, probe_results) at the margin libchar gives, and
           judged: a boundary within the margin agrees, one beyond it on either side disagrees
  halving  which halvings the check must see (libchar.halving_caught, the damage suite's picker)
  plans    the check plan leaves the searches of the double-height flip-flops out
  whole    the command in --reuse mode on stored results made from the committed Liberty, with
           one value moved in one cell at one corner (needs the build's LEF)

One line per failed check and a closing count; exit 0 when all hold, 1 otherwise.
"""
import json
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import libchar  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
import liberty  # noqa: E402
import cellspec  # noqa: E402
import char  # noqa: E402
from tally import COUNT, FAILS, check, spec_rows  # noqa: E402,F401


def verdict(committed, measured, probes=None):
    return libchar.judge(committed, measured, probes or {}, LIM)


LIM = libchar.limits()


def limits():
    rows = spec_rows()
    for name, v in LIM.items():
        check(rows.get(f"lib.{name}") == v, f"limit {name} = {v} is tech/spec.tsv's lib.{name} ({rows.get('lib.' + name)})")


def units():
    rel = LIM["rel"]
    # each unit: a large value (the relative limit governs), a small one (the floor governs)
    for key, floor in (("timing/Y/A/combinational/cell_rise", "floor_ns"), ("power/Y/A/combinational/rise_power", "floor_pj"),
                       ("hidden/A/rise_power", "floor_pj"), ("cap/A/rise", "floor_pf"), ("leak/", "floor_pw")):
        fl = LIM[floor]
        big = 1000 * fl / rel  # rel x big = 1000 floors
        for sign in (1, -1):
            for side in (1, -1):
                for frac, want in ((0.99, True), (1.01, False)):
                    got = side * big
                    lib = got + sign * frac * rel * abs(got)
                    n, _, bad, _ = verdict({key: lib}, {key: got})
                    check((not bad) == want and n == 1,
                          f"{key}: simulated {got:g}, Liberty {frac:g} x {rel:g} {'above' if sign > 0 else 'below'}: "
                          f"{'agrees' if want else 'disagrees'}")
                    small = side * fl / 10
                    lib = small + sign * frac * fl
                    _, _, bad, _ = verdict({key: lib}, {key: small})
                    check((not bad) == want, f"{key}: simulated {small:g}, Liberty {frac:g} floor "
                                             f"{'above' if sign > 0 else 'below'}: {'agrees' if want else 'disagrees'}")


def table():
    # one point off among 36 (each corner of the table, and inside), the rest equal
    t = [[0.1 * (i + 1) + 0.01 * j for j in range(6)] for i in range(6)]
    for i, j in ((0, 0), (0, 5), (5, 0), (5, 5), (2, 3)):
        for f in (0.5, 2.0):
            lib = [r[:] for r in t]
            lib[i][j] *= f
            n, _, bad, _ = verdict({"timing/Y/A/combinational/cell_fall": lib}, {"timing/Y/A/combinational/cell_fall": t})
            check(n == 36 and len(bad) == 1 and f"[{i}][{j}]" in bad[0],
                  f"table point [{i}][{j}] x {f:g} among 35 equal: one disagreement, named ({bad})")


def keys():
    # one number off among several of every unit: each in turn, the last in the judge's order too
    nums = {"cap/A/rise": 0.003, "cap/B/fall": 0.004, "hidden/A/rise_power": [0.01, 0.02], "leak/!A": 12.0,
            "power/Y/A/combinational/rise_power": [[0.1, 0.2]], "timing/Y/A/combinational/cell_rise": [[0.3, 0.4]]}
    order = sorted(nums, key=str)
    for k in order:
        com = json.loads(json.dumps(nums))
        v = com[k]
        com[k] = v * 2 if not isinstance(v, list) else ([x * 2 for x in v] if not isinstance(v[0], list)
                                                         else [[x * 2 for x in r] for r in v])
        n, _, bad, _ = verdict(com, nums)
        check(len(bad) == len(libchar.points(v)) and all(b.startswith(k) for b in bad),
              f"{k} doubled among {len(nums)} numbers{' (the last judged)' if k == order[-1] else ''}: "
              f"it alone disagrees ({bad})")


def sides():
    _, _, bad, _ = verdict({"cap/A/rise": 1e-3}, {})
    check(len(bad) == 1 and "not measured" in bad[0], "a Liberty number the benches do not measure disagrees")
    _, _, bad, _ = verdict({}, {"cap/A/rise": 1e-3})
    check(len(bad) == 1 and "not in the Liberty" in bad[0], "a measured number the Liberty lacks disagrees")


def largest():
    # the largest deviation, in both orders of two keys
    for a_dev, b_dev in ((0.002, 0.005), (0.005, 0.002)):
        com = {"cap/A/rise": 1.0 * (1 + a_dev), "cap/B/rise": 1.0 * (1 + b_dev)}
        _, _, bad, worst = verdict(com, {"cap/A/rise": 1.0, "cap/B/rise": 1.0})
        want = "cap/A/rise" if a_dev > b_dev else "cap/B/rise"
        check(not bad and worst[1] == want and abs(worst[0] - max(a_dev, b_dev)) < 1e-9,
              f"largest deviation of {a_dev:g} and {b_dev:g}: {want} ({worst})")


def probes():
    # the verdicts (value, passed at v - m, passed at v + m)
    key = "constraint/D/CLK/setup/rise"
    tab = [[0.1] * 5 for _ in range(5)]
    for lo, hi, want in ((False, True, True), (True, True, False), (False, False, False), (True, False, False),
                         (None, True, True), (None, False, False), (None, None, False)):
        pr = {(key, (i, j)): (0.1, False, True) for i in range(5) for j in range(5)}
        pr[(key, (3, 1))] = (0.1, lo, hi)
        _, np_, bad, _ = verdict({key: tab}, {}, pr)
        check(np_ == 25 and (not bad) == want and (want or "[3][1]" in bad[0]),
              f"probe (fail below, pass above) = ({lo}, {hi}) at [3][1] among 24 good: {'agrees' if want else 'disagrees'}")
        # the same verdict on the second of two keys (a pulse width after the constraint table)
        pr = {(key, (i, j)): (0.1, False, True) for i in range(5) for j in range(5)}
        pr[("mpw/CLK/high", None)] = (0.2, lo, hi)
        _, np_, bad, _ = verdict({key: tab, "mpw/CLK/high": 0.2}, {}, pr)
        check(np_ == 26 and (not bad) == want and (want or bad[0].startswith("mpw/CLK/high")),
              f"probe ({lo}, {hi}) of mpw/CLK/high after 25 good constraint points: {'agrees' if want else 'disagrees'}")
    _, _, bad, _ = verdict({key: tab}, {}, {})
    check(len(bad) == 25, "a constraint value not probed disagrees")


def margin():
    # the relative part for a large value, the absolute part for a small one, either sign
    rel, ab = LIM["probe_rel"], LIM["probe_ns"]
    for v in (1.0, -1.0, 0.1, -0.1):
        want = rel * abs(v) if rel * abs(v) > ab else ab
        m = libchar.margin(LIM)(v)
        check(abs(m - want) < 1e-15, f"margin of {v:g} ns is {m:g} (want {want:g}: the larger of "
                                     f"{rel:g} x |v| and {ab:g} ns)")


def gate():
    """The probe gate end to end on a made-up search that passes at an offset o exactly when
    o >= b (its boundary b): b one step (a hundredth of the margin) inside or past v - m and
    v + m, for a value where the relative part of the margin governs and one where the
    absolute part does, either sign, a scalar (pulse width) and a table point."""
    rel, ab = LIM["probe_rel"], LIM["probe_ns"]
    for v, part in ((1.0, "relative"), (-1.0, "relative"), (0.1, "absolute"), (-0.1, "absolute")):
        m = rel * abs(v) if part == "relative" else ab
        check((rel * abs(v) > ab) == (part == "relative"), f"at {v:g} ns the {part} part of the margin governs")
        for b, want in ((v + 1.01 * m, False), (v + 0.99 * m, True), (v - 0.99 * m, True), (v - 1.01 * m, False)):
            for key, pt in (("mpw/CLK/high", None), ("constraint/D/CLK/setup/rise", (1, 1))):
                committed = {key: v} if pt is None else {key: [[v] * 5 for _ in range(5)]}
                pr = char.probe_points([key], committed, [pt], libchar.margin(LIM), lambda _: -10.0)
                oks = {pt: [o >= b for o in pr[pt][1]]}
                res = char.probe_results([key], committed, pr, oks)
                probes = {(k, p): r for (_, k, p), r in res.items()}
                if pt is not None:
                    probes.update({(key, (i, j)): (v, False, True) for i in range(5) for j in range(5) if (i, j) != pt})
                _, _, bad, _ = libchar.judge(committed, {}, probes, LIM)
                check((not bad) == want, f"{key} {v:g} ns, the search's boundary at {b:.6g} ns (v {b - v:+.6g}, the "
                                         f"margin {m:g}): {'agrees' if want else 'disagrees'} ({bad})")


def halving():
    key = "constraint/D/CLK/setup/rise"
    for k, v, want in (("cap/A/rise", 3 * LIM["floor_pf"], True), ("cap/A/rise", 1.5 * LIM["floor_pf"], False),
                       (key, 0.2, True), (key, -0.2, True), (key, 0.004, False)):
        check(libchar.halving_caught(k, v, LIM) == want, f"halving {k} {v:g}: caught {want}")


def plans():
    check(libchar.kinds_in("full", "hvdff_rh1", "ss") == set(libchar.KINDS), "plan full: every kind of hvdff_rh1 at ss")
    check("constraint" not in libchar.kinds_in("check", "hvdff_rh1", "tt"), "plan check: no hvdff_rh1 constraint probes")
    check("tables" in libchar.kinds_in("check", "hvinv_x1", "ff"), "plan check: hvinv_x1's tables at ff")


CASES = {"limits": limits, "units": units, "table": table, "keys": keys, "sides": sides, "largest": largest,
         "probes": probes, "margin": margin, "gate": gate, "halving": halving, "plans": plans}


def main():
    names = named.pick("test_libchar", CASES, sys.argv[1:], extra=("whole",))
    for n in names:
        (whole if n == "whole" else CASES[n])()
    print(f"test_libchar: {COUNT[0] - len(FAILS)} of {COUNT[0]} checks hold")
    sys.exit(1 if FAILS else 0)


def whole():
    """The command in --reuse mode on stored results made from the committed Liberty: equal
    numbers agree; one value moved past the limit in one cell at one corner fails that cell
    and corner alone."""
    cells = ["hvinv_x1", "hvbuf_x2"]
    libs = [liberty.committed_path(c) for c in ("tt", "ss")]
    specs = {c: cellspec.Spec(c) for c in cells}
    with tempfile.TemporaryDirectory() as out:
        for moved in (None, ("hvbuf_x2", "ss")):
            for p in libs:
                lib = liberty.load(p)
                corner = liberty.corner_of(lib)
                numbers = liberty.cell_numbers(lib, specs)
                for c in cells:
                    num = numbers[c]
                    if moved == (c, corner):
                        num["cap/A/rise"] *= 1 + 2 * LIM["rel"]
                    os.makedirs(os.path.join(out, corner), exist_ok=True)
                    with open(os.path.join(out, corner, c + ".json"), "w") as f:
                        json.dump({"kinds": sorted(libchar.KINDS), "numbers": num, "probes": []}, f)
            argv = [sys.executable, os.path.join(ROOT, "checks", "libchar.py"), "--reuse", "--out", out, "--jobs", "1"]
            for p in libs:
                argv += ["--lib", p]
            for c in cells:
                argv += ["--cell", c]
            r = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if moved is None:
                check(r.returncode == 0, f"libchar on results equal to the Liberty passes ({r.stdout.strip()[-200:]})")
            else:
                last = r.stdout.strip().splitlines()[-1]
                check(r.returncode == 1 and "hvbuf_x2/ss" in last and "hvinv_x1" not in last and "/tt" not in last,
                      f"libchar with hvbuf_x2 A's capacitance moved at ss alone fails hvbuf_x2/ss alone ({last})")


if __name__ == "__main__":
    main()
