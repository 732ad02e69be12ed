#!/usr/bin/env python3
"""The mutant inventory: every least, greatest or closest choice and every gate's limit in the
product's Python, each damaged in a copy of the repository, must be caught by its test.

    python3 tests/mutants/run.py [--table FILE ...] [--line N] [--jobs N] [--work DIR] [--list]
    python3 tests/mutants/run.py --self-test [--jobs N] [--work DIR]

Tables: tests/mutants/*.tsv (or --table), tab-separated, '#' lines are comments, columns:
  file      a product file, path from the repository root
  kind      reduce  a least, greatest or closest choice (min <-> max, the sense of a key, the
                    first <-> the last of a sort): its test runs it on unequal inputs in both
                    orders
            up      a gate's limit moved looser or higher by about two steps of its figure's
                    resolution: its test has a case one step past the limit there
            down    the limit moved tighter or lower by about two steps: a case one step inside
            side    one side of a two-sided limit no longer judged (abs() dropped, one bound gone)
            item    one item of several judged alone (the first corner only, any() for all())
            term    one term of a verdict dropped
            none    not a judged value (a thread count, an index clamp, an order for display);
                    `what` says why; mutant and test are '-'
  limit     the tech/spec.tsv name the row's gate reads, or '-'
  original  exact text of the file (\\t a tab, \\n a newline); a judged row's occurs once, a
            `none` row's every occurrence is covered
  mutant    the replacement, or `swap`: every min( and max( of original exchanged
  test      the command run from the root of the copy (python3 ARGS): it must exit 0 on the copy
            as it is and non-zero on the copy with the mutant
  what      the value and where it is used, or why it is not judged
Checked, each a failure naming the table and line: the columns, an original not found (or
found twice for a judged row), a mutant equal to the original, a test that fails on the
unmutated copy, a mutant its test does not catch (MISSED), and a min( or max( call (outside
comments and plain strings), a comparison with a running best, worst, least, lowest, highest or
greatest, or the first or last of a sort taken on one line, in a product Python file, that no
row covers. Without --table,
every product Python file (checks/, bench/, flow/: the repository's *.py outside tests/) is
scanned; with --table, the files the tables name; every tech/spec.tsv limit must then have an
`up` and a `down` row (--table: the limits the tables name).

Each worker has its own copy of the repository (without build/ and .git) under --work
(default build/check/mutants); a mutant is written into the copy, its test run there, and the
file restored. --self-test runs the committed bad tables of tests/cases/mutants/ (each must be
refused with the text on its first line, `# expect TEXT`) and then the tables. Exit 0 when
every row is caught and the inventory is complete, 1 otherwise, 2 on a malformed table.
"""
import argparse
import concurrent.futures as cf
import glob
import io
import os
import re
import shlex
import shutil
import subprocess
import sys
import tokenize

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import kit  # noqa: E402

TABLES = os.path.join(ROOT, "tests", "mutants")
BAD = os.path.join(ROOT, "tests", "cases", "mutants")
KINDS = ("reduce", "up", "down", "side", "item", "term", "none")
COLUMNS = ("file", "kind", "limit", "original", "mutant", "test", "what")
PRODUCT_DIRS = ("checks", "bench", "flow", "scripts")
CALL = re.compile(r"\b(min|max)\("
                  r"|[<>]=? *(best|worst|least|lowest|highest|greatest)\b"
                  r"|\b(best|worst|least|lowest|highest|greatest) *[<>]"
                  r"|\bsorted\([^()\n]*(\([^()\n]*\)[^()\n]*)*\)\[ *-?\d")


class Row:
    def __init__(self, table, line, cols):
        self.table, self.line = table, line
        self.where = f"{kit.shown(table)}:{line}"
        self.file, self.kind, self.limit, orig, mut, self.test, self.what = cols
        self.original = unescape(orig)
        self.mutant = swap(self.original) if mut == "swap" else unescape(mut)

    def label(self):
        return f"{self.where} {self.file} {self.kind}{'' if self.limit == '-' else ' ' + self.limit}"


def unescape(text):
    return text.replace("\\t", "\t").replace("\\n", "\n")


def swap(text):
    return re.sub(r"\b(min|max)\(", lambda m: ("max(" if m.group(1) == "min" else "min("), text)


def read_table(path):
    """The rows of one table; a malformed row is refused with file:line."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            where = f"{kit.shown(path)}:{n}"
            cols = line.rstrip("\n").split("\t")
            if len(cols) != len(COLUMNS) or not all(c.strip() for c in cols):
                raise kit.CheckError(f"{where}: want {len(COLUMNS)} tab-separated fields: {' '.join(COLUMNS)}")
            if cols[1] not in KINDS:
                raise kit.CheckError(f"{where}: kind '{cols[1]}' is none of {', '.join(KINDS)}")
            if (cols[1] == "none") != (cols[4] == "-" and cols[5] == "-"):
                raise kit.CheckError(f"{where}: a `none` row, and only it, has '-' for mutant and test")
            if cols[1] != "none" and not cols[5].startswith("python3 "):
                raise kit.CheckError(f"{where}: the test is a python3 command run from the copy's root")
            rows.append(Row(path, n, cols))
    return rows


def product_files():
    out = []
    for d in PRODUCT_DIRS:
        for dirpath, dirs, files in os.walk(os.path.join(ROOT, d)):
            dirs[:] = [x for x in dirs if x != "__pycache__"]
            out += [os.path.relpath(os.path.join(dirpath, f), ROOT) for f in files if f.endswith(".py")]
    return sorted(out)


def calls(text):
    """Offsets of the choices of Python source text, outside comments and plain (not f-)
    strings: min( and max( calls, comparisons with a running best, worst, least, lowest,
    highest or greatest, and the first or last of a sort taken on one line."""
    skip = []
    lines = text.splitlines(keepends=True)
    starts = [0]
    for ln in lines:
        starts.append(starts[-1] + len(ln))
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if tok.type == tokenize.COMMENT or (tok.type == tokenize.STRING and not re.match(r"(?i)[rb]*f", tok.string)):
            skip.append((starts[tok.start[0] - 1] + tok.start[1], starts[tok.end[0] - 1] + tok.end[1]))
    return [m.start() for m in CALL.finditer(text) if not any(a <= m.start() < b for a, b in skip)]


def inventory(rows, files, limits):
    """Problems of the tables against the sources: rows that do not apply, calls no row covers,
    limits without an up and a down row."""
    bad, covered = [], {}
    for r in rows:
        path = os.path.join(ROOT, r.file)
        if not os.path.isfile(path):
            bad.append(f"{r.where}: no file {r.file}")
            continue
        text = open(path).read()
        spans = [m.start() for m in re.finditer(re.escape(r.original), text)]
        if not spans:
            bad.append(f"{r.where}: {r.file} does not hold the original text {r.original!r}")
        elif len(spans) > 1 and r.kind != "none":
            bad.append(f"{r.where}: {r.file} holds the original text {len(spans)} times: a judged row names one place")
        if r.kind != "none" and r.mutant == r.original:
            bad.append(f"{r.where}: the mutant equals the original")
        covered.setdefault(r.file, []).extend((s, s + len(r.original)) for s in spans)
    for f in files:
        text = open(os.path.join(ROOT, f)).read()
        for off in calls(text):
            if not any(a <= off < b for a, b in covered.get(f, [])):
                line = text.count("\n", 0, off) + 1
                bad.append(f"{f}:{line}: {text[off:text.find(chr(10), off)][:40]} is covered by no row of the mutant tables")
    for name in limits:
        for k in ("up", "down"):
            if not any(r.kind == k and r.limit == name for r in rows):
                bad.append(f"limit {name} (tech/spec.tsv) has no `{k}` row")
    known = kit.read_spec()
    for r in rows:
        if r.limit != "-" and r.limit not in known:
            bad.append(f"{r.where}: limit {r.limit} is not in tech/spec.tsv")
    return bad


def copy_repo(dest):
    if os.path.isdir(dest):
        shutil.rmtree(dest)
    shutil.copytree(ROOT, dest, ignore=lambda d, names: [n for n in names if n in (".git", "__pycache__")
                                                         or (d == ROOT and n == "build")])


def run_test(copy, test):
    p = subprocess.run(shlex.split(test), cwd=copy, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    return p.returncode, (p.stdout + p.stderr).strip().splitlines()[-3:]


def worker(copy, jobs):
    """Run (kind, row) jobs in one copy: 'clean' runs a test on the copy as it is, 'mutant' a
    row's test with its mutant written in."""
    out = []
    for kind, r in jobs:
        if kind == "clean":
            rc, tail = run_test(copy, r.test)
            out.append((kind, r, rc == 0, tail, rc))
            continue
        path = os.path.join(copy, r.file)
        text = open(path).read()
        try:
            with open(path, "w") as f:
                f.write(text.replace(r.original, r.mutant, 1))
            rc, tail = run_test(copy, r.test)
        finally:
            with open(path, "w") as f:
                f.write(text)
        out.append((kind, r, rc != 0, tail, rc))
    return out


def run_rows(rows, jobs, work, quiet=False):
    """Every distinct test on the clean copy, then every judged row's mutant; the problems."""
    judged = [r for r in rows if r.kind != "none"]
    firsts = {}
    for r in judged:
        firsts.setdefault(r.test, r)
    todo = [("clean", r) for r in firsts.values()] + [("mutant", r) for r in judged]
    n = max(1, min(jobs, len(todo)))
    parts = [todo[k::n] for k in range(n)]
    copies = [os.path.join(work, f"w{k}") for k in range(n)]
    for c in copies:
        copy_repo(c)
    bad = []
    with cf.ThreadPoolExecutor(max_workers=n) as ex:
        for res in ex.map(worker, copies, parts):
            for kind, r, ok, tail, rc in res:
                if kind == "clean":
                    if not quiet:
                        print(f"clean {'pass' if ok else 'FAIL'}: {r.test}", flush=True)
                    if not ok:
                        bad.append(f"{r.where}: the test fails on the unmutated copy (exit {rc}): {r.test}: {' | '.join(tail)}")
                else:
                    if not quiet:
                        print(f"{'caught' if ok else 'MISSED'}: {r.label()}: {r.what}", flush=True)
                    if not ok:
                        bad.append(f"{r.where}: MISSED: {r.file}: {r.original!r} -> {r.mutant!r} passes {r.test}")
    return bad


def check(tables, line, jobs, work, listing, whole=False, quiet=False):
    """The problems of the tables (whole: they are the inventory, every product file and
    every limit is theirs to cover), their mutants run unless listing."""
    rows = []
    for t in tables:
        rows += read_table(t)
    files = product_files() if whole else sorted({r.file for r in rows if r.file.endswith(".py")})
    limits = sorted(kit.read_spec()) if whole else sorted({r.limit for r in rows if r.limit != "-"})
    if line is not None:
        rows = [r for r in rows if r.line == line]
        if not rows:
            raise kit.CheckError(f"no row at line {line} of {', '.join(kit.shown(t) for t in tables)}")
        bad = inventory(rows, [], [])
    else:
        bad = inventory(rows, files, limits)
    if listing:
        for r in rows:
            print(f"{r.label()}: {r.what}")
        return bad
    if bad:
        return bad
    return run_rows(rows, jobs, work, quiet)


def self_test(jobs, work):
    """Each bad table must be refused with the text of its first line."""
    bad = []
    for path in sorted(glob.glob(os.path.join(BAD, "*.tsv"))):
        want = open(path).readline().strip()
        if not want.startswith("# expect "):
            raise kit.CheckError(f"{kit.shown(path)}:1: want '# expect TEXT'")
        want = want[len("# expect "):]
        try:
            got = check([path], None, jobs, os.path.join(work, "selftest"), False, quiet=True)
        except kit.CheckError as e:
            got = [str(e)]
        hit = any(want in g for g in got)
        print(f"self-test {os.path.basename(path)}: {'refused as expected' if hit else 'NOT REFUSED as expected'}"
              f" ({got[0] if got else 'no problem found'})", flush=True)
        if not hit:
            bad.append(f"{kit.shown(path)}: want a problem with '{want}', got {got or 'none'}")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--table", action="append", help="a table (default: tests/mutants/*.tsv)")
    ap.add_argument("--line", type=int, help="only the row at this line of the table")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "check", "mutants"))
    ap.add_argument("--list", action="store_true", help="print the rows, run nothing")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    tables = sorted(os.path.abspath(t) for t in a.table) if a.table else sorted(glob.glob(os.path.join(TABLES, "*.tsv")))
    try:
        bad = self_test(a.jobs, a.work) if a.self_test else []
        n_rows = sum(len(read_table(t)) for t in tables)
        bad += check(tables, a.line, a.jobs, a.work, a.list, whole=not a.table)
    except kit.CheckError as e:
        kit.die(str(e))
    for b in bad:
        print(b)
    judged = sum(1 for t in tables for r in read_table(t) if r.kind != "none")
    print(f"mutants: {'FAIL' if bad else 'pass'} ({n_rows} rows in {len(tables)} tables, {judged} mutants"
          f"{', ' + str(len(bad)) + ' problems' if bad else ', every one caught'}"
          f"{'; self-test of the bad tables passed' if a.self_test and not bad else ''})")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
