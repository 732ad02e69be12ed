#!/usr/bin/env python3
"""The functional proofs run at every corner of tech/corners.tsv, and fail when one fails.

    python3 tests/pex/test_corners.py [--verdicts]

Without simulation:
  - bench/func.py's default corners (and so bench/slice_sim.py's) are those of
    tech/corners.tsv, in its order;
  - func.py's verdict over the corners, with run_one replaced by a stand-in: every corner
    passing gives pass and exit 0 and names each corner; one corner failing while the others
    pass (each corner in turn) gives FAIL and exit 1 and names that corner FAIL;
  - the reader of a verdict line (func.verdict_corners) on made-up lines: every corner
    named, one left out, one failing.
With --verdicts (make check, after the proofs ran), what the proofs left in build/check/:
every cell's functional verdict (sim/<cell>.txt) names every corner of tech/corners.tsv, and
every slice has a shift-test verdict (slice/sim/<slice>_<corner>.txt) naming its corner at
every corner. A missing verdict or corner fails; a failing corner is the proof's own
failure, reported by its stamp, not here.
Prints one line per check; exit 0 when all hold, 1 otherwise.
"""
import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import func  # noqa: E402
import kit  # noqa: E402
import slices  # noqa: E402
from common import Tally  # noqa: E402

T = Tally()
check = T.note


def run_main(cell, failing, verdict):
    """func.main on one cell with run_one replaced: the corners in `failing` fail."""
    def stand_in(c, k, *args, **kw):
        if k in failing:
            return False, f"sim {c} {k}: FAIL: stand-in failure"
        return True, f"sim {c} {k}: pass (stand-in)"
    real, argv = func.run_one, sys.argv
    func.run_one, sys.argv = stand_in, ["func.py", cell, "--jobs", "1", "--verdict", verdict]
    try:
        func.main()
        code = 0
    except SystemExit as e:
        code = e.code
    finally:
        func.run_one, sys.argv = real, argv
    return code, open(verdict).read().strip()


def offline():
    names = [c["name"] for c in kit.read_corners()]
    check(func.default_corners() == names,
          f"func.default_corners() {func.default_corners()} is tech/corners.tsv's {names}")
    check(len(names) >= 2, "tech/corners.tsv names more than one corner (the one-fails cases need two)")
    cell = "hvinv_x1"
    with tempfile.TemporaryDirectory() as tmp:
        v = os.path.join(tmp, "v.txt")
        code, text = run_main(cell, set(), v)
        seen = func.verdict_corners(text)
        check(code == 0 and text.startswith(f"sim {cell}: pass: ") and seen == {k: "pass" for k in names},
              f"every corner passing: exit {code}, corners named {seen}")
        for bad in names:
            code, text = run_main(cell, {bad}, v)
            seen = func.verdict_corners(text)
            want = {k: ("FAIL" if k == bad else "pass") for k in names}
            check(code == 1 and text.startswith(f"sim {cell}: FAIL: ") and seen == want,
                  f"{bad} failing, the rest passing: exit {code}, FAIL verdict, corners {seen}")
    line = "sim x: pass: " + "; ".join(f"{k} pass (a; b)" for k in names)
    check(func.verdict_corners(line) == {k: "pass" for k in names}, "reader: every corner named")
    for gone in names:
        line = "sim x: pass: " + "; ".join(f"{k} pass (info)" for k in names if k != gone)
        check(gone not in func.verdict_corners(line), f"reader: {gone} left out is not seen")


def verdicts():
    names = [c["name"] for c in kit.read_corners()]
    for cell in [e["name"] for e in kit.read_cell_list()]:
        path = os.path.join(ROOT, "build", "check", "sim", cell + ".txt")
        if not os.path.exists(path):
            check(False, f"{cell}: no functional verdict ({os.path.relpath(path, ROOT)})")
            continue
        seen = func.verdict_corners(open(path).read().strip())
        check(set(seen) == set(names), f"{cell}: functional verdict at {sorted(seen)}, tech/corners.tsv {sorted(names)}")
    for name in [e["name"] for e in slices.read_slice_list()]:
        for k in names:
            path = os.path.join(ROOT, "build", "check", "slice", "sim", f"{name}_{k}.txt")
            seen = func.verdict_corners(open(path).read().strip()) if os.path.exists(path) else {}
            check(k in seen, f"{name}: shift-test verdict at {k} ({os.path.relpath(path, ROOT)})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--verdicts", action="store_true")
    a = ap.parse_args()
    offline()
    if a.verdicts:
        verdicts()
    T.finish("test_corners", "checks that the functional proofs cover every corner")


if __name__ == "__main__":
    main()
