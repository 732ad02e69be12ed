#!/usr/bin/env python3
"""Bad input to the check scripts: each must stop with one line on stderr naming
the file (and line), exit status 2, and write nothing; the input one edit away must pass.

    test_bad_input.py

Cases (inputs in tests/cases/bad/, work under build/tests/bad_input/):
  lef_*        checks/lef_pins.py on the lef_cut_* cuts of lef_ok.lef (at a MACRO boundary:
               no END LIBRARY; inside a MACRO; inside a number, SIZE 4.) and on lef_rect3.lef
               (a RECT with three numbers); lef_ok.lef must read, and read alike through
               flow/check_cells.py and bench/char/cellspec.py (one shared reader)
  cdl_*        checks/cdl.py on cdl_noeq.spice (l0.45u), cdl_nonumber.spice (w=3.5x),
               cdl_now.spice (no w=); checks/lvs.py on cdl_noeq.spice leaves no .cdl behind;
               cdl_ok.spice must pass
  list_*       cells/cells.list naming a family without a folder, or without its schematic,
               or a row count that is no number, in a copy of checks/ and cells/
               (checks/cdl.py --library): the error names the list line; with the folder
               named as the list says it must pass
  verdict_*    checks/report.py's verdict() on an empty or missing verdict file, and the
               Makefile's CHECK_LOG on a failing, a silent and a passing command (make with a
               throw-away makefile of three rules beside the project's Makefile)
Prints one line per case and "N passed, N failed"; exit 1 if any failed.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
import kit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "bad")
WORK = os.path.join(ROOT, "build", "tests", "bad_input")
results = []


def case(name, ok, detail):
    results.append(ok)
    print(f"{'ok  ' if ok else 'FAIL'} {name}: {detail}", flush=True)


def run(cmd, cwd=ROOT, env=None):
    p = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return p.returncode, p.stdout, p.stderr


def refuses(name, cmd, want, cwd=ROOT, quiet_dir=None):
    """The command must exit 2 with one stderr line holding `want`; quiet_dir (if given)
    must hold no file afterwards."""
    rc, _, err = run(cmd, cwd)
    lines = [l for l in err.splitlines() if l.strip()]
    left = [f for _, _, fs in os.walk(quiet_dir) for f in fs] if quiet_dir and os.path.isdir(quiet_dir) else []
    ok = rc == 2 and len(lines) == 1 and want in lines[0] and not left
    case(name, ok, (lines[0] if len(lines) == 1 else f"{len(lines)} stderr lines: {err.strip()[-300:]}")
         + ("" if rc == 2 else f" (exit {rc}, want 2)") + (f" (left behind: {left})" if left else ""))


def case_path(name):
    return os.path.relpath(os.path.join(CASES, name), ROOT)


def lef_cases():
    import cellspec
    import lef_pins
    ok_lef = os.path.join(CASES, "lef_ok.lef")
    text = open(ok_lef).read()
    for cut in ("lef_cut_boundary.lef", "lef_cut_macro.lef", "lef_cut_number.lef"):
        part = open(os.path.join(CASES, cut)).read()
        if not (text.startswith(part.rstrip("\n")) and len(part) < len(text)):
            case(cut, False, "is not a cut of lef_ok.lef")
    lef = [sys.executable, "checks/lef_pins.py"]
    last = len(text.splitlines())
    refuses("lef_cut_boundary", lef + [case_path("lef_cut_boundary.lef")],
            f"lef_cut_boundary.lef:{last - 2}: no END LIBRARY")
    refuses("lef_cut_macro", lef + [case_path("lef_cut_macro.lef")],
            f"lef_cut_macro.lef:{text.splitlines().index('MACRO hvbad_b') + 1}: the file ends inside MACRO hvbad_b")
    n = len(open(os.path.join(CASES, "lef_cut_number.lef")).read().splitlines())
    refuses("lef_cut_number", lef + [case_path("lef_cut_number.lef")],
            f"lef_cut_number.lef:{n}: the file ends inside the SIZE statement")
    n = next(i for i, l in enumerate(open(os.path.join(CASES, "lef_rect3.lef")), 1) if l.split()[:1] == ["RECT"] and len(l.split()) == 5)
    refuses("lef_rect3", lef + [case_path("lef_rect3.lef")], f"lef_rect3.lef:{n}: RECT wants 4 numbers")
    refuses("lef_cut_check_cells", [sys.executable, "flow/check_cells.py", "lef", case_path("lef_cut_macro.lef")],
            "lef_cut_macro.lef:")
    # just inside: the whole file reads, alike through every reader of our LEF
    try:
        m = lef_pins.read_lef(ok_lef)
        sizes = cellspec.lef_sizes(ok_lef)
        got = (sorted(m), m["hvbad_b"]["size"], len(m["hvbad_b"]["pins"]["Y"]), len(m["hvbad_b"]["obs"]),
               sizes.get("badsite"), sizes.get("hvbad_a"))
        want = (["hvbad_a", "hvbad_b"], (4.8, 12.6), 2, 1, (0.48, 6.3), (1.44, 6.3))
        case("lef_ok", got == want, f"read: {got}" + ("" if got == want else f", want {want}"))
    except kit.CheckError as e:
        case("lef_ok", False, str(e))
    rc, out, err = run([sys.executable, "flow/check_cells.py", "lef", case_path("lef_ok.lef")])
    case("lef_ok_check_cells", rc == 0 and "2 macros" in out, (out + err).strip())


def cdl_cases():
    out = os.path.join(WORK, "cdl")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    cdl = [sys.executable, "checks/cdl.py", "hvinv_x1", os.path.join(out, "hvinv_x1.cdl"), "--schematic"]
    refuses("cdl_noeq", cdl + [case_path("cdl_noeq.spice")], "cdl_noeq.spice:3: device XMN1: parameter 'l0.45u' is not key=value", quiet_dir=out)
    refuses("cdl_nonumber", cdl + [case_path("cdl_nonumber.spice")], "cdl_nonumber.spice:4: device XMP1: w=3.5x", quiet_dir=out)
    refuses("cdl_now", cdl + [case_path("cdl_now.spice")], "cdl_now.spice:3: device XMN1: no w=", quiet_dir=out)
    run_dir = os.path.join(out, "lvs")
    refuses("cdl_noeq_lvs", [sys.executable, "checks/lvs.py", "hvinv_x1", "--schematic", case_path("cdl_noeq.spice"),
                             "--run-dir", run_dir], "cdl_noeq.spice:3:", quiet_dir=out)
    rc, _, err = run(cdl + [case_path("cdl_ok.spice")])
    path = os.path.join(out, "hvinv_x1.cdl")
    dev = [l for l in open(path)] if rc == 0 and os.path.exists(path) else []
    dev = [l for l in dev if l.startswith("M")]
    good = rc == 0 and len(dev) == 2 and all(" W=" in l and " L=0.45u" in l for l in dev)
    case("cdl_ok", good, f"{len(dev)} devices with W= and L=" if good else f"exit {rc}: {err.strip()}")


def list_cases():
    """A copy of checks/ and cells/ (kit.ROOT is the copy); checks/cdl.py --library reads
    every shipped cell's schematic through kit.family_file."""
    root = os.path.join(WORK, "list")
    shutil.rmtree(root, ignore_errors=True)
    os.makedirs(root)
    shutil.copytree(os.path.join(ROOT, "checks"), os.path.join(root, "checks"), ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(os.path.join(ROOT, "cells"), os.path.join(root, "cells"))
    path = os.path.join(root, "cells", "cells.list")
    orig = open(path).read().splitlines(keepends=True)
    n = next(i for i, l in enumerate(orig, 1) if l.split()[:1] == ["hvinv_x2"])

    def listed(family=None, rows=None):
        lines = list(orig)
        t = lines[n - 1].split()
        t[1], t[3] = family or t[1], rows or t[3]
        lines[n - 1] = " ".join(t) + "\n"
        with open(path, "w") as f:
            f.writelines(lines)

    out = os.path.join(root, "build")
    os.makedirs(out)
    cmd = [sys.executable, os.path.join(root, "checks", "cdl.py"), "--library", os.path.join(out, "lib.cdl")]
    listed(family="hvnope")
    refuses("list_no_folder", cmd, f"cells/cells.list:{n}: cell hvinv_x2: no folder cells/hvnope", cwd=root, quiet_dir=out)
    fam = os.path.join(root, "cells", "hvnope")
    os.makedirs(fam)
    for ext in (".recipe", ".v"):
        shutil.copy(os.path.join(root, "cells", "hvinv_x2", "hvinv_x2" + ext), os.path.join(fam, "hvnope" + ext))
    refuses("list_no_schematic", cmd, f"cells/cells.list:{n}: cell hvinv_x2: no file cells/hvnope/hvnope.spice", cwd=root, quiet_dir=out)
    shutil.copy(os.path.join(root, "cells", "hvinv_x2", "hvinv_x2.spice"), os.path.join(fam, "hvnope.spice"))
    rc, _, err = run(cmd, cwd=root)
    case("list_folder_named", rc == 0 and os.path.exists(os.path.join(out, "lib.cdl")),
         "the library CDL written from cells/hvnope" if rc == 0 else f"exit {rc}: {err.strip()}")
    listed(family="hvnope", rows="x")
    refuses("list_rows", cmd, f"cells/cells.list:{n}: rows 'x' is not a count", cwd=root)


MAKE_RULES = """
$(T)/fail.ok:
\t$(call CHECK_LOG,echo "fail: started"; echo "fail: error: something broke" >&2; exit 2)
$(T)/silent.ok:
\t$(call CHECK_LOG,false)
$(T)/pass.ok:
\t$(call CHECK_LOG,echo "pass: first"; echo "pass: verdict")
$(T)/whole.ok:
\t$(call CHECK_LOG,echo "whole: first"; echo "whole: verdict",cat)
"""


def verdict_cases():
    import report
    d = os.path.join(WORK, "verdict")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(os.path.join(d, "check", "drc"))
    report.B = d
    base = os.path.join(d, "check", "drc")
    open(os.path.join(base, "empty.txt"), "w").close()
    open(os.path.join(base, "died.log"), "w").write("Traceback (most recent call last):\n")
    open(os.path.join(base, "fine.txt"), "w").write("drc fine: clean\n")
    for name, want in (("empty", report.NO_VERDICT), ("died", report.NO_VERDICT), ("never", "not run"), ("fine", "clean")):
        try:
            got = report.verdict("drc", name)
        except Exception as e:  # noqa: BLE001 (a traceback is what this case catches)
            got = f"{type(e).__name__}: {e}"
        case(f"verdict_{name}", got == want, f"reads '{got}'" + ("" if got == want else f", want '{want}'"))
    # CHECK_LOG: make with the project's Makefile and three rules of our own
    t = os.path.join(d, "check", "make")
    os.makedirs(t)
    mk = os.path.join(d, "rules.mk")
    open(mk, "w").write(MAKE_RULES)
    open(os.path.join(t, "fail.txt"), "w").write("fail: passed long ago\n")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    def made(target):
        rc, out, err = run(["make", "--no-print-directory", "-f", "Makefile", "-f", mk, f"T={t}", os.path.join(t, target + ".ok")], env=env)
        txt = os.path.join(t, target + ".txt")
        text = open(txt).read() if os.path.exists(txt) else None
        tmps = [f for f in os.listdir(t) if f.endswith(".tmp")]
        return rc, text, os.path.exists(os.path.join(t, target + ".ok")), tmps, out + err

    for target, fails, want in (("fail", True, "fail: error: something broke\n"), ("silent", True, ""),
                                ("pass", False, "pass: verdict\n"), ("whole", False, "whole: first\nwhole: verdict\n")):
        rc, text, stamp, tmps, out = made(target)
        good = (rc != 0) == fails and text == want and stamp != fails and not tmps
        case(f"verdict_make_{target}", good, f"exit {rc}, verdict {text!r}, stamp {'yes' if stamp else 'no'}"
             + (f", left {tmps}" if tmps else "") + ("" if good else f", want verdict {want!r}; make said: {out.strip()[-300:]}"))
    got = report.verdict("make", "silent")
    case("verdict_make_silent_report", got == report.NO_VERDICT, f"reads '{got}'")


def main():
    os.makedirs(WORK, exist_ok=True)
    for group in (lef_cases, cdl_cases, list_cases, verdict_cases):
        try:
            group()
        except Exception as e:  # noqa: BLE001 (a group that crashes is a failed case, not a traceback)
            case(group.__name__, False, f"crashed: {type(e).__name__}: {e}")
    bad = results.count(False)
    print(f"{len(results) - bad} passed, {bad} failed")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
