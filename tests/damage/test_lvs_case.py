#!/usr/bin/env python3
"""Known-answer damage of the hand-written schematics: every row of the fixture
tests/fixtures/c-r1-lvs-damage/cases.tsv (a copy of the shared case; its ORIGIN says whence)
changes a copy of one cell's schematic, and both LVS of make check run on the copy: the kit's
KLayout LVS (checks/lvs.py) and Magic with netgen (checks/pex.py), the layout untouched.

    test_lvs_case.py [--cases FILE] [--out DIR] [--jobs N] [--apply-only]

A row: the cell, the change, and what came out before (shown, not judged). The change is
  subckt line "OLD" -> "NEW"       the subckt line OLD (as written, spaces aside) becomes NEW
                                   -> both LVS must fail
  DEV key=OLD -> key=NEW (...)     device DEV's w or l, OLD as written, becomes NEW
                                   -> past the relative tolerance t that the kit's netgen setup
                                   gives the device's model: both must fail; inside it: netgen
                                   must pass and the kit's LVS fail (its deck gives MOS devices
                                   no tolerance)
A size within a thousandth of t of the tolerance (either way of taking the relative change:
of the old value, of the new, of their mean), no change at all, a device with a parallel twin
(netgen adds their W), or a change that does not apply to today's schematic is an error
naming the row (--apply-only writes the copies and stops: tests/damage/test_cases.py runs it
on the refused rows of tests/cases/damage/). The copy of the fixture is compared with its origin in the shared cases folder
when that folder lies beside the repository. One line per check; exit 0 when all behave, 1
otherwise, 2 on an error.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import damage  # noqa: E402
import kit  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "c-r1-lvs-damage", "cases.tsv")
OUT = os.path.join(ROOT, "build", "tests", "lvs_case")
SUBCKT = re.compile(r'subckt line "([^"]+)" -> "([^"]+)"')
SIZE = re.compile(r"(\w+) ([wlWL])=(\S+) -> ([wlWL])=(\S+)")


def apply(where, cell, change, path):
    """Write the damaged copy to path; returns (what, wanted exit of lvs.py, of pex.py)."""
    src, lines, devs = damage.devices(cell)
    m = SUBCKT.fullmatch(change.strip())
    if m:
        old, new = (" ".join(x.split()) for x in m.groups())
        i = devs[".subckt"]
        if " ".join(lines[i].split()).lower() != old.lower():
            raise kit.CheckError(f"{where}: the subckt line of {cell} is '{lines[i].strip()}', not '{old}'")
        if new.lower() == old.lower():
            raise kit.CheckError(f"{where}: the change leaves the subckt line as it is")
        lines[i] = new
        damage.write_schematic(cell, lines, path)
        return f"subckt line -> {new}", 1, 1
    m = SIZE.match(change.strip())
    if not m:
        raise kit.CheckError(f"{where}: the change '{change}' is neither 'subckt line \"OLD\" -> \"NEW\"' "
                             "nor 'DEV key=OLD -> key=NEW'")
    dev, key, old, key2, new = m.groups()
    key = key.lower()
    if key2.lower() != key:
        raise kit.CheckError(f"{where}: the change names {key} and {key2}")
    try:
        t, k, tol = damage.sized_device(cell, src, lines, devs, dev, key)
    except damage.Stale as e:
        raise kit.CheckError(f"{where}: {e}") from None
    if t[k].partition("=")[2].lower() != old.lower():
        raise kit.CheckError(f"{where}: {dev} has no {key}={old} in {kit.shown(src)}")
    a, b = kit.spice_number(old), kit.spice_number(new)
    rels = [abs(b - a) / x for x in (a, b, (a + b) / 2)]
    if a == b:
        raise kit.CheckError(f"{where}: {key} {old} -> {new} changes nothing")
    if any(abs(r - tol) <= tol * 1e-3 for r in rels) or len({r > tol for r in rels}) > 1:
        raise kit.CheckError(f"{where}: {key} {old} -> {new} lies on netgen's tolerance ({tol:g}): no known answer")
    t[k] = f"{t[k].partition('=')[0]}={new}"
    lines[devs[dev]] = " ".join(t)
    damage.write_schematic(cell, lines, path)
    past = rels[0] > tol
    return (f"{dev} {key} {old} -> {new} ({(b / a - 1) * 100:+.3g} %, {'past' if past else 'inside'} "
            f"netgen's {tol * 100:g} %)"), 1, (1 if past else 0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=FIXTURE)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--apply-only", action="store_true", help="damage the copies, run no LVS")
    a = ap.parse_args()
    bad, runs = 0, []
    try:
        if os.path.abspath(a.cases) == FIXTURE:
            same = kit.same_as_origin(FIXTURE)
            if same is not None:
                bad += not same
                print(f"{'ok ' if same else 'BAD'} {kit.shown(FIXTURE)}: the copy "
                      f"{'equals' if same else 'differs from'} its origin in the shared cases folder")
        os.makedirs(a.out, exist_ok=True)
        rows = kit.tsv_rows(a.cases)
        if not rows:
            raise kit.CheckError(f"{kit.shown(a.cases)}: no case")
        for n, (where, t) in enumerate(rows):
            if len(t) != 3:
                raise kit.CheckError(f"{where}: want three tab-separated fields: cell change before")
            cell, change, before = t
            kit.cell_entry(cell)
            tag = os.path.join(os.path.abspath(a.out), f"row{n}")
            what, want_lvs, want_pex = apply(where, cell, change, tag + ".spice")
            runs.append((where, cell, what, before, damage.lvs_run(cell, tag, schematic=tag + ".spice", want=want_lvs)))
            runs.append((where, cell, what, before, damage.pex_run(cell, tag, tag + ".spice", want=want_pex)))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    if a.apply_only:
        print(f"{len(runs) // 2} rows applied, no LVS run")
        return
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        got = list(ex.map(lambda r: damage.py(*r[4][1]), runs))
    missed = 0
    for (where, cell, what, before, (check, _, want)), (rc, line) in zip(runs, got):
        ok = rc == want
        missed += not ok
        print(f"{'ok ' if ok else 'BAD'} {where}: {cell} {what}: {check} must {'fail' if want else 'pass'}, "
              f"{'failed' if rc == 1 else 'passed' if rc == 0 else f'exit {rc}'} ({line}; before: {before})", flush=True)
    print(f"lvs damage case: {len(runs) - missed} of {len(runs)} checks as known" + (" - FAILED" if bad + missed else ""))
    sys.exit(1 if bad + missed else 0)


if __name__ == "__main__":
    main()
