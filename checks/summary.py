#!/usr/bin/env python3
"""The end of `make check`: one verdict per check, the report, the list of figures not yet
met, and the exit status, also when checks failed.

    summary.py --status N --make-log FILE --out DIR [--reports] STAMP ...

Every STAMP is a check's `.ok` file (build/check/<kind>/<name>.ok). A check FAILED when make
reported an error for its stamp (the `*** [...] Error` lines of FILE, the output of the
`make -k` that ran the checks); it passed when its stamp exists and make reported no error
for it; else it did not run (a check it depends on failed first). A make error on a target
that is no stamp (the generator, a view) counts as a failed check too, and so does a
non-zero N that no error line explains.

Writes DIR/check.md (every check, its status and verdict line) and, with --reports, the
reports of the build (checks/report.py -> DIR/cells.md, checks/slice_report.py ->
DIR/slice.md; the block's report DIR/block.md is written by its own check). `make reports`
copies them into reports/. Prints the failing checks, the not-met list (checks/not_met.py)
and a last line "check: N passed, N failed". Exit 0 when every check passed, else 1.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import not_met  # noqa: E402

ERROR = re.compile(r"\*\*\* \[(?:[^\]]*?:\d+: )?([^\]]+)\] (?:Error \d+|Segmentation fault|Killed|Terminated)")


def name_of(stamp, check_dir):
    """build/check/drc/hvinv_x1.ok -> drc/hvinv_x1 (paths outside build/check stay whole)."""
    p = os.path.relpath(os.path.abspath(stamp), check_dir)
    if p.startswith(".."):
        p = os.path.relpath(os.path.abspath(stamp), kit.ROOT)
    return p[:-3] if p.endswith(".ok") else p


def last_line(path):
    """The verdict line a check wrote (its .txt), or '' when there is none or it is empty."""
    try:
        lines = [l.strip() for l in open(path, errors="replace") if l.strip()]
    except OSError:
        return ""
    return lines[-1].replace(kit.ROOT + os.sep, "") if lines else ""


def failed_targets(log):
    """Targets make reported an error for, in the order it reported them."""
    out = []
    if os.path.exists(log):
        for line in open(log, errors="replace"):
            m = ERROR.search(line)
            if m and m.group(1) not in out:
                out.append(m.group(1))
    return out


def commit_line(ok):
    """'Commit SHA: all passed.' (what make release looks for) when every check passed on a
    work tree without changes; else what was checked."""
    def git(*args):
        p = subprocess.run(["git", "-C", kit.ROOT, *args], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
        return p.stdout.strip() if p.returncode == 0 else None
    head = git("rev-parse", "HEAD")
    if head is None:
        return "Commit: none (not a git work tree)."
    dirty = git("status", "--porcelain")
    if dirty:
        return f"Commit {head} with changes in the work tree: {'all passed' if ok else 'FAILED'} (no release from this run)."
    return f"Commit {head}: {'all passed' if ok else 'FAILED'}."


def write_atomic(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--status", type=int, required=True, help="the exit status of the make that ran the checks")
    ap.add_argument("--make-log", required=True)
    ap.add_argument("--out", required=True, help="folder of the reports (build/reports)")
    ap.add_argument("--reports", action="store_true", help="also write the build's reports (cells, slices)")
    ap.add_argument("--check-dir", default=os.path.join(kit.ROOT, "build", "check"))
    ap.add_argument("stamps", nargs="+")
    a = ap.parse_args()
    check_dir = os.path.abspath(a.check_dir)
    bad = failed_targets(a.make_log)
    bad_abs = {os.path.abspath(t) for t in bad}
    rows = []  # (name, status, verdict)
    for s in a.stamps:
        name = name_of(s, check_dir)
        verdict = last_line(s[:-3] + ".txt" if s.endswith(".ok") else s + ".txt")
        if os.path.abspath(s) in bad_abs:
            rows.append((name, "FAILED", verdict or "no verdict (the check failed before writing one)"))
        elif os.path.exists(s):
            rows.append((name, "passed", verdict))
        else:
            rows.append((name, "not run", "a check it depends on failed first"))
    stamps_abs = {os.path.abspath(s) for s in a.stamps}
    for t in bad:  # failures on the way to the checks: the generator, a view, a run it needs
        if os.path.abspath(t) not in stamps_abs:
            rows.append((name_of(t, check_dir), "FAILED", "a build step the checks need"))
    if a.status != 0 and not any(r[1] == "FAILED" for r in rows):
        rows.append(("make", "FAILED", f"make exited {a.status} with no check named (see {os.path.relpath(a.make_log, kit.ROOT)})"))
    if a.reports:  # the build's reports: a report that cannot be written is a failed check too
        for script, out in (("report.py", "cells.md"), ("slice_report.py", "slice.md")):
            p = subprocess.run([sys.executable, os.path.join(kit.ROOT, "checks", script), "--out", os.path.join(a.out, out)],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            said = p.stdout.strip().splitlines()[-1] if p.stdout.strip() else ""
            rows.append((f"report {out}", "passed" if p.returncode == 0 else "FAILED", said))
    failed = [r for r in rows if r[1] == "FAILED"]
    skipped = [r for r in rows if r[1] == "not run"]
    passed = [r for r in rows if r[1] == "passed"]
    md = ["# make check", "",
          "Written by `make check` (checks/summary.py) into build/reports/; `make reports` copies the reports into reports/.", "",
          f"{len(passed)} passed, {len(failed)} failed, {len(skipped)} not run.", "",
          f"{commit_line(not failed and not skipped)}", "",
          "| check | status | verdict |", "|---|---|---|"]
    md += [f"| {n} | {st} | {v.replace('|', '/')} |" for n, st, v in sorted(rows, key=lambda r: (r[1] == "passed", r[0]))]
    md += ["", "Figures not yet met: `tech/not-met.tsv` (`python3 checks/not_met.py print`).", ""]
    report = os.path.join(a.out, "check.md")
    write_atomic(report, "\n".join(md))
    rel = os.path.relpath(report, kit.ROOT)
    if failed or skipped:
        print(f"make check: FAILED ({len(failed)} failed, {len(skipped)} not run, {len(passed)} passed; report {rel})")
        for n, st, v in failed + skipped:
            print(f"  {st}: {n}: {v}")
    else:
        print(f"make check: all passed ({len(passed)} checks; report {rel})")
    try:
        nm, nm_rel = not_met.read(not_met.LIST)
        not_met.show(nm, nm_rel)
    except (kit.CheckError, OSError) as e:
        print(f"not met: {e}")
        failed.append(("not-met list", "FAILED", str(e)))
    print(f"check: {len(passed)} passed, {len(failed) + len(skipped)} failed")
    sys.exit(1 if failed or skipped else 0)


if __name__ == "__main__":
    main()
