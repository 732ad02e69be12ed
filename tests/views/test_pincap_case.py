#!/usr/bin/env python3
"""Known-answer input capacitances: tests/fixtures/c-r1-lib-pincap/case.tsv (a copy of the
shared case; its ORIGIN says whence) lists, per cell, corner and input pin, the capacitance an
independent bench measured in each state of the other inputs (rise and fall). The Liberty's
`capacitance` of the pin in lib/tuffslice_hv_<corner>.lib, and its rise_capacitance and
fall_capacitance, must not lie more than lib.case_pincap (tech/spec.tsv) below the largest
value listed for that pin and edge over the states.

    test_pincap_case.py [CASE ...] [--case FILE] [--lib-dir DIR]

CASEs (default: all; each runs its part alone):
  lib      the verdict on the Liberty files of --lib-dir (one line per pin), the copy of the
           fixture compared with its origin in the shared cases folder when that folder lies
           beside the repository
  own      the Liberty values the case lists (those of the Liberty it was written against,
           one state's) must fail
  limit    on the pin whose states differ most, in both orders of its rows: the largest state
           value scaled one step (a hundredth of lib.case_pincap) inside the limit passes and
           one step past fails, half the limit below and the limit above pass, twice the
           limit below and the least state's values fail
  largest  the largest over a pin's states (rise, fall, and capacitance against the larger
           edge) on made-up rows in both orders, each edge's largest in another state
  one      one pin's capacitance, rise_capacitance or fall_capacitance twice the limit low
           among pins that pass: that entry alone fails, named, first and last in order
Exit 0 when all hold, 1 otherwise, 2 on an error.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
import kit  # noqa: E402
import liberty  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "c-r1-lib-pincap", "case.tsv")


def read_case(path):
    """[(where, cell, corner, pin, state, C rise fF, C fall fF, Liberty fF)] of the case file."""
    out = []
    for where, t in kit.tsv_rows(path):
        if len(t) != 7:
            raise kit.CheckError(f"{where}: want seven tab-separated fields: cell corner pin state rise fall Liberty")
        try:
            nums = [float(x) for x in t[4:]]
        except ValueError:
            raise kit.CheckError(f"{where}: the capacitances '{' '.join(t[4:])}' are not numbers")
        out.append((where, *t[:4], *nums))
    if not out:
        raise kit.CheckError(f"{kit.shown(path)}: no row")
    return out


def largest(rows):
    """{(cell, corner, pin): {"rise": fF, "fall": fF, "any": fF}}: per pin the largest value
    over its states, per edge and of both edges."""
    out = {}
    for _, cell, corner, pin, _, cr, cf, _ in rows:
        d = out.setdefault((cell, corner, pin), {"rise": cr, "fall": cf})
        d["rise"], d["fall"] = max(d["rise"], cr), max(d["fall"], cf)
    for d in out.values():
        d["any"] = max(d["rise"], d["fall"])
    return out


def judge(want, lib, lim):
    """Failures of Liberty values lib = {(cell, corner, pin): {"capacitance", "rise", "fall"} fF}
    against the largest state values want (largest()): each may lie at most lim (relative)
    below its largest value (capacitance against the larger edge)."""
    bad = []
    for key, w in sorted(want.items()):
        got = lib.get(key)
        if got is None:
            bad.append(f"{' '.join(key)}: no such pin in the Liberty")
            continue
        for entry, ref in (("capacitance", w["any"]), ("rise_capacitance", w["rise"]), ("fall_capacitance", w["fall"])):
            v = got[entry]
            if v < (1 - lim) * ref:
                bad.append(f"{' '.join(key)} {entry}: Liberty {v:.3f} fF, {(1 - v / ref) * 100:.0f} % below the "
                           f"largest state's {ref:.3f} fF")
    return bad


def lib_caps(keys, lib_dir):
    """{(cell, corner, pin): {"capacitance", "rise_capacitance", "fall_capacitance"} fF} from
    lib_dir/tuffslice_hv_<corner>.lib."""
    out, libs = {}, {}
    for cell, corner, pin in keys:
        if corner not in libs:
            libs[corner] = liberty.load(os.path.join(lib_dir, f"tuffslice_hv_{corner}.lib"))
        for cg in liberty.groups(libs[corner][2], "cell"):
            if liberty.unq(cg[1][0]) != cell:
                continue
            for pg in liberty.groups(cg[2], "pin"):
                if liberty.unq(pg[1][0]) == pin:
                    a = liberty.attrs(pg[2])
                    out[(cell, corner, pin)] = {e: float(a[e]) * 1e3 for e in
                                                ("capacitance", "rise_capacitance", "fall_capacitance")}
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    cases = ("lib", "own", "limit", "largest", "one")
    ap.add_argument("cases", nargs="*", help=f"cases (default all): {', '.join(cases)}")
    ap.add_argument("--case", default=FIXTURE)
    ap.add_argument("--lib-dir", default=os.path.join(ROOT, "lib"))
    a = ap.parse_args()
    names = a.cases or list(cases)
    for n in names:
        if n not in cases:
            ap.error(f"no case {n}")
    fails = []

    def check(ok, what):
        if not ok:
            fails.append(what)
            print(f"FAIL {what}")
    try:
        lim = kit.spec("lib.case_pincap")
        rows = read_case(a.case)
        want = largest(rows)
        if "lib" in names:
            same = kit.same_as_origin(FIXTURE) if a.case == FIXTURE else None
            if same is not None:
                check(same, "the fixture differs from its origin shared/cases/c-r1-lib-pincap/case.tsv")
            got = lib_caps(want, a.lib_dir)
            bad = judge(want, got, lim)
            for key, w in sorted(want.items()):
                g = got.get(key)
                if g:
                    print(f"pincap {' '.join(key)}: Liberty {g['capacitance']:.2f} fF (rise {g['rise_capacitance']:.2f}, "
                          f"fall {g['fall_capacitance']:.2f}), largest state {w['any']:.2f} fF (rise {w['rise']:.2f}, "
                          f"fall {w['fall']:.2f})")
            for b in bad:
                check(False, f"{a.lib_dir}: {b}")
        if "own" in names:
            # the Liberty values the case lists must fail (the value stands for all three entries)
            old = {}
            for _, cell, corner, pin, _, _, _, lv in rows:
                old[(cell, corner, pin)] = {"capacitance": lv, "rise_capacitance": lv, "fall_capacitance": lv}
            check(judge(want, old, lim), "the case's own Liberty values pass (want: fail)")
        if "limit" in names:
            # the test's choice: the pin whose states differ most, in both orders of its rows
            key = max(want, key=lambda k: max(r[5] for r in rows if r[1:4] == k) / min(r[5] for r in rows if r[1:4] == k))
            mine = [r for r in rows if r[1:4] == key]
            for order in (mine, mine[::-1]):
                w = largest(order)[key]
                for f, ok in ((1 - lim * 0.99, True), (1 - lim * 1.01, False), (1 - lim / 2, True), (1 - 2 * lim, False),
                              (1 + lim, True)):
                    v = {"capacitance": f * w["any"], "rise_capacitance": f * w["rise"], "fall_capacitance": f * w["fall"]}
                    check(bool(judge({key: w}, {key: v}, lim)) != ok,
                          f"{' '.join(key)} at {f:g} x the largest state ({'first' if order is mine else 'last'} row "
                          f"first): want {'pass' if ok else 'fail'}")
                least = {e: min(r[5 if e != 'fall' else 6] for r in order) for e in ("rise", "fall")}
                v = {"capacitance": max(least.values()), "rise_capacitance": least["rise"], "fall_capacitance": least["fall"]}
                check(bool(judge({key: w}, {key: v}, lim)), f"{' '.join(key)}: the least state's value passes (want: fail)")
        if "largest" in names:
            made = [("-", "c", "tt", "A", "B=0", 10.0, 12.0, 0.0), ("-", "c", "tt", "A", "B=1", 13.0, 11.0, 0.0),
                    ("-", "c", "tt", "A", "B=2", 9.0, 9.5, 0.0)]
            for order in (made, made[::-1], made[1:] + made[:1]):
                w = largest(order)[("c", "tt", "A")]
                check(w == {"rise": 13.0, "fall": 12.0, "any": 13.0},
                      f"largest over {[r[4] for r in order]}: rise 13 (B=1), fall 12 (B=0), any 13 ({w})")
            for cr, cf in ((5.0, 7.0), (7.0, 5.0)):
                w = largest([("-", "c", "tt", "A", "-", cr, cf, 0.0)])[("c", "tt", "A")]
                check(w["any"] == 7.0, f"capacitance against the larger edge of rise {cr:g}, fall {cf:g}: 7 ({w})")
        if "one" in names:
            # one pin off among passing ones: each entry, the first and the last pin in order
            fine = {k: {"capacitance": w["any"], "rise_capacitance": w["rise"], "fall_capacitance": w["fall"]}
                    for k, w in want.items()}
            check(not judge(want, fine, lim), "every pin at its largest state fails (want: pass)")
            for k0 in (sorted(want)[0], sorted(want)[-1]):
                for entry, ref in (("capacitance", "any"), ("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
                    low = dict(fine)
                    low[k0] = dict(fine[k0], **{entry: (1 - 2 * lim) * want[k0][ref]})
                    bad = judge(want, low, lim)
                    check(len(bad) == 1 and f" {entry}:" in bad[0] and bad[0].startswith(" ".join(k0) + " "),
                          f"{' '.join(k0)} {entry} {2 * lim * 100:g} % low among passing pins: want exactly it named "
                          f"({bad})")
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    if fails:
        print(f"pincap case: {len(fails)} failed")
        sys.exit(1)
    print(f"pincap case c-r1-lib-pincap ({', '.join(names)}): {len(want)} pins; all hold (lib.case_pincap "
          f"{lim * 100:g} % below the largest state's capacitance)")


if __name__ == "__main__":
    main()
