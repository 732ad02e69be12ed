#!/usr/bin/env python3
"""The verdict of checks/libchar.py on made-up numbers (no simulation): every limit just
inside and just past, on each side, for each unit; every kind of probe verdict; one value
off among many; the largest deviation in both orders; the check's limits equal to the rows of
tech/spec.tsv read here apart; the whole command on stored results made from the committed
Liberty itself, with one value moved in one cell at one corner.

    test_libchar.py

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
import liberty  # noqa: E402
import cellspec  # noqa: E402
from tally import COUNT, FAILS, check, spec_rows  # noqa: E402,F401


def verdict(committed, measured, probes=None):
    return libchar.judge(committed, measured, probes or {}, LIM)


LIM = libchar.limits()


def main():
    rows = spec_rows()
    for name, v in LIM.items():
        check(rows.get(f"lib.{name}") == v, f"limit {name} = {v} is tech/spec.tsv's lib.{name} ({rows.get('lib.' + name)})")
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
    # a table: one point off among 36 (each corner of the table, and inside), the rest equal
    t = [[0.1 * (i + 1) + 0.01 * j for j in range(6)] for i in range(6)]
    for i, j in ((0, 0), (0, 5), (5, 0), (5, 5), (2, 3)):
        for f in (0.5, 2.0):
            lib = [r[:] for r in t]
            lib[i][j] *= f
            n, _, bad, _ = verdict({"timing/Y/A/combinational/cell_fall": lib}, {"timing/Y/A/combinational/cell_fall": t})
            check(n == 36 and len(bad) == 1 and f"[{i}][{j}]" in bad[0],
                  f"table point [{i}][{j}] x {f:g} among 35 equal: one disagreement, named ({bad})")
    # a key on one side only
    _, _, bad, _ = verdict({"cap/A/rise": 1e-3}, {})
    check(len(bad) == 1 and "not measured" in bad[0], "a Liberty number the benches do not measure disagrees")
    _, _, bad, _ = verdict({}, {"cap/A/rise": 1e-3})
    check(len(bad) == 1 and "not in the Liberty" in bad[0], "a measured number the Liberty lacks disagrees")
    # the largest deviation, in both orders of two keys
    for a_dev, b_dev in ((0.002, 0.005), (0.005, 0.002)):
        com = {"cap/A/rise": 1.0 * (1 + a_dev), "cap/B/rise": 1.0 * (1 + b_dev)}
        _, _, bad, worst = verdict(com, {"cap/A/rise": 1.0, "cap/B/rise": 1.0})
        want = "cap/A/rise" if a_dev > b_dev else "cap/B/rise"
        check(not bad and worst[1] == want and abs(worst[0] - max(a_dev, b_dev)) < 1e-9,
              f"largest deviation of {a_dev:g} and {b_dev:g}: {want} ({worst})")
    # probes: the verdicts (value, passed at v - m, passed at v + m)
    key = "constraint/D/CLK/setup/rise"
    tab = [[0.1] * 5 for _ in range(5)]
    for lo, hi, want in ((False, True, True), (True, True, False), (False, False, False), (True, False, False),
                         (None, True, True), (None, False, False), (None, None, False)):
        probes = {(key, (i, j)): (0.1, False, True) for i in range(5) for j in range(5)}
        probes[(key, (3, 1))] = (0.1, lo, hi)
        _, np_, bad, _ = verdict({key: tab}, {}, probes)
        check(np_ == 25 and (not bad) == want and (want or "[3][1]" in bad[0]),
              f"probe (fail below, pass above) = ({lo}, {hi}) at [3][1] among 24 good: {'agrees' if want else 'disagrees'}")
    _, _, bad, _ = verdict({key: tab}, {}, {})
    check(len(bad) == 25, "a constraint value not probed disagrees")
    # the margin: the relative part for a large value, the absolute part for a small one
    for v in (1.0, -1.0, 0.001, -0.001):
        m = libchar.margin(LIM)(v)
        check(abs(m - max(LIM["probe_rel"] * abs(v), LIM["probe_ns"])) < 1e-15, f"margin of {v:g} ns is {m:g}")
    # which halvings the check must see
    for key, v, want in (("cap/A/rise", 3 * LIM["floor_pf"], True), ("cap/A/rise", 1.5 * LIM["floor_pf"], False),
                         (key, 0.2, True), (key, -0.2, True), (key, 0.004, False)):
        check(libchar.halving_caught(key, v, LIM) == want, f"halving {key} {v:g}: caught {want}")
    # plans: the check plan leaves the searches of the double-height flip-flops out, the full one nothing
    check(libchar.kinds_in("full", "hvdff_rh1", "ss") == set(libchar.KINDS), "plan full: every kind of hvdff_rh1 at ss")
    check("constraint" not in libchar.kinds_in("check", "hvdff_rh1", "tt"), "plan check: no hvdff_rh1 constraint probes")
    check("tables" in libchar.kinds_in("check", "hvinv_x1", "ff"), "plan check: hvinv_x1's tables at ff")
    whole()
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
