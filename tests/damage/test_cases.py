#!/usr/bin/env python3
"""The damage suites' case readers (checks/damage.py for the cells, flow/damage.py for the
test block, tests/damage/test_lvs_case.py for the known-answer schematic damage) refuse a
malformed row and a row that no longer applies, naming the file and line, and accept rows
just inside their limits. Cheap: the scripts run with --apply-only (the damaged copies are
made, no DRC, LVS or sign-off runs).

    test_cases.py

Cases: tests/cases/damage/{bad,ok}_{cells,block,lvscase}_*.tsv; the first line of each says what
must happen:
  # expect N TEXT   exit 2 with one line on stderr naming the case file and line N, holding TEXT
  # pass TEXT       exit 0 with TEXT in the output
The cells cases run on the cells of build/ (make first). The block cases run on a synthetic
routed block drawn here from the kit's Mn_b (build/tests/damage/block/6_final.gds, not the
test block): Metal2 wires 0.2 um wide, from x = 0,
  y  0 .. 5  a wire, and a neighbour one grid step clear of where its copy lands
  y 10 .. 15 a wire, and a neighbour exactly touching where its copy lands
  y 20 .. 21 a Metal2 shape shorter than 2 um (not a routed wire)
One line per case; exit 0 when every case behaves, 1 otherwise, 2 on error.
"""
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import kit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "damage")
OUT = os.path.join(ROOT, "build", "tests", "damage")


def draw_block(path):
    """The synthetic block of the docstring, top cell tuff_slice."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tuff_slice")
    m2 = ly.layer(*kit.kit_layers()["Metal2.drawing"])
    w, gap = 200, round(kit.rule_um("Mn_b") / ly.dbu) // 2
    copy_right = w + gap + w  # the right edge of a wire's copy (flow/damage.py: gap beside it)
    for y0, y1, clear in ((0, 5000, 1), (10000, 15000, 0)):
        top.shapes(m2).insert(db.Box(0, y0, w, y1))
        top.shapes(m2).insert(db.Box(copy_right + clear, y0, copy_right + clear + w, y1))
    top.shapes(m2).insert(db.Box(0, 20000, w, 21000))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path + ".tmp.gds")
    os.replace(path + ".tmp.gds", path)


def expectation(path):
    first = open(path).readline().split(None, 2)
    if first[:2] == ["#", "pass"] and len(first) == 3:
        return None, first[2].strip()
    first = open(path).readline().split(None, 3)
    if first[:2] == ["#", "expect"] and len(first) == 4 and first[2].isdigit():
        return int(first[2]), first[3].strip()
    raise kit.CheckError(f"{path}:1: want: # expect LINE TEXT | # pass TEXT")


def main():
    cases = sorted(glob.glob(os.path.join(CASES, "bad_*.tsv")) + glob.glob(os.path.join(CASES, "ok_*.tsv")))
    try:
        if not cases:
            raise kit.CheckError(f"no case in {CASES}")
        block = os.path.join(OUT, "block")
        draw_block(os.path.join(block, "6_final.gds"))
        plan = [(c,) + expectation(c) for c in cases]
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    bad = 0
    for path, line, text in plan:
        name = os.path.basename(path)
        tag = name[:-len(".tsv")]
        if "_block" in name:
            cmd = [os.path.join(ROOT, "flow", "damage.py"), "--result", block, "--work", os.path.join(OUT, tag)]
        elif "_lvscase" in name:
            cmd = [os.path.join(ROOT, "tests", "damage", "test_lvs_case.py"), "--out", os.path.join(OUT, tag)]
        else:
            cmd = [os.path.join(ROOT, "checks", "damage.py"), "--out", os.path.join(OUT, tag), "--jobs", "1"]
        p = subprocess.run([sys.executable, *cmd, "--cases", path, "--apply-only"],
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        err = p.stderr.strip().splitlines()
        if line is None:
            ok = p.returncode == 0 and text in p.stdout and not err
            got = f"exit {p.returncode}, {p.stdout.strip().splitlines()[-1:] or err[-1:]}"
        else:
            want = f"{kit.shown(path)}:{line}: "
            ok = p.returncode == 2 and len(err) == 1 and want in err[0] and text in err[0]
            got = f"exit {p.returncode}, stderr {err if len(err) != 1 else err[0]!r}"
        bad += not ok
        print(f"damage case {name}: {'ok' if ok else 'WRONG'} ({'pass' if line is None else f'refused at line {line}'}"
              f" with '{text}'; got {got})", flush=True)
    if bad:
        print(f"damage cases: FAIL: {bad} of {len(plan)} cases misjudged")
        sys.exit(1)
    print(f"damage cases: {len(plan)} cases as expected ({sum(1 for p in plan if p[1] is not None)} refused "
          f"with file:line, {sum(1 for p in plan if p[1] is None)} just inside applied)")


if __name__ == "__main__":
    main()
