#!/usr/bin/env python3
"""Planted faults for the slice shift test (bench/slice_sim.py): it must pass on the slice's
structural netlist and fail on damaged copies, simulated on the cells' schematics.

    python3 tests/slice/test_faults.py [SLICE] [--corner NAME] [--jobs N]

Cases (run folders and damaged copies under build/tests/slice/SLICE/):
  original    slices/<folder>/<folder>.spice                         -> must pass (exit 0)
  swap_q0_m1  Q0 and M1 exchanged on every instance line (port Q0 is then the master
              latch's output, the slave reads the flip-flop)          -> must fail (exit 1)
  bad_pins    tests/cases/slice/bad_pins.spice (hvbuf_x2 given three nets for four pins)
              -> must stop with one line naming the file and its line, exit 2
Prints one line per case; exit 0 when every case behaves, 1 otherwise.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import kit  # noqa: E402
import slices  # noqa: E402

SIM = os.path.join(ROOT, "bench", "slice_sim.py")
BAD = os.path.join(ROOT, "tests", "cases", "slice", "bad_pins.spice")


def run(name, netlist, corner, work):
    cmd = [sys.executable, SIM, name, "--corner", corner, "--run-dir", work]
    cmd += ["--netlist", netlist] if netlist else ["--schematic"]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    last = (p.stdout.strip().splitlines() or [""])[-1]
    return p.returncode, last, p.stderr.strip()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("slice", nargs="?", default="hvslice_cfg2")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    out = os.path.join(ROOT, "build", "tests", "slice", a.slice)
    try:
        slices.slice_entry(a.slice)
        bad = slices.swap_nets(a.slice, "Q0", "M1", os.path.join(out, "swap_q0_m1.spice"))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    cases = [("original", None, 0), ("swap_q0_m1", bad, 1), ("bad_pins", BAD, 2)]
    good = 0
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {ex.submit(run, a.slice, net, a.corner, os.path.join(out, case)): (case, want)
                for case, net, want in cases}
        for fu in cf.as_completed(futs):
            case, want = futs[fu]
            rc, last, err = fu.result()
            if want == 2:
                lines = err.splitlines()
                hit = rc == 2 and len(lines) == 1 and f"{os.path.basename(BAD)}:9:" in lines[0]
                shown = err
            else:
                hit = rc == want
                shown = last
            good += hit
            word = {0: "passed", 1: "caught", 2: "refused"}[want] if hit else "WRONG"
            print(f"slice faults {case}: {word} (exit {rc}, want {want}: {shown})", flush=True)
    ok = good == len(cases)
    print(f"slice faults {a.slice}: {'pass' if ok else 'FAIL'} ({good}/{len(cases)} cases behave, corner {a.corner})")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
