#!/usr/bin/env python3
"""Known-answer damage of the committed Liberty files: every row of the fixture
tests/fixtures/c-r1-lib-damage/cases.tsv (a copy of the shared case; its ORIGIN says whence)
damages entries of one cell in a copy of a committed Liberty file, and checks/libchar.py must
fail on that copy.

    test_libdamage.py [--cases FILE] [--out DIR]

A row: file (lib/tuffslice_hv_<corner>.lib), cell, group ("pin P", "pin P, related R", with
", setup" / ", hold" for a constraint, ", when W" for a leakage state), the entries (Liberty
attribute or table names, comma-separated), the index ("[i][j]", "[j]" or "-") and the change
("x F ..."). The copy is re-written from its numbers as `make views` writes a Liberty
(bench/char/liberty.py scaled_copy), so that it is what an engineer who edits the file by
hand and runs make views would commit: re-writing the copy from its own numbers must give
it back byte for byte (the check `fresh` passes on it). Then checks/libchar.py --reuse (the
measured numbers and probes of make check's run in build/check/libchar) runs on the copy:
it must exit 1 and name each damaged entry. The same entries scaled by a factor just inside
the check's relative limit (1 - lib.rel / 2) must pass, and just past it (1 - 2 lib.rel)
must fail.

The copy of the fixture is compared with its origin in the shared cases folder when that
folder lies beside the repository. One line per case; exit 0 when all behave, 1 otherwise,
2 on an error.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
import kit  # noqa: E402
import cellspec  # noqa: E402
import liberty  # noqa: E402
import libchar  # noqa: E402

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "c-r1-lib-damage", "cases.tsv")
OUT = os.path.join(ROOT, "build", "tests", "libdamage")
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_rows(path):
    """[(where, file, cell, group, entries, index, factor)] of a case file."""
    out = []
    for where, t in kit.tsv_rows(path):
        if len(t) != 6:
            raise kit.CheckError(f"{where}: want six tab-separated fields: file cell group entry index change")
        f, cell, group, entry, index, change = t
        m = re.match(r"x\s*([-+0-9.eE]+)", change)
        if not m:
            raise kit.CheckError(f"{where}: the change '{change}' is not 'x FACTOR ...'")
        if index == "-":
            ix = None
        else:
            k = re.fullmatch(r"((?:\[\d+\])+)", index)
            if not k:
                raise kit.CheckError(f"{where}: the index '{index}' is not -, [j] or [i][j]")
            ix = tuple(int(x) for x in re.findall(r"\d+", index))
        out.append((where, f, cell, group, [e.strip() for e in entry.split(",")], ix, float(m.group(1))))
    if not out:
        raise kit.CheckError(f"{kit.shown(path)}: no case")
    return out


def keys_of(where, numbers, group, entries):
    """The number keys (as liberty.key_text writes them) that the group's entries name."""
    g = {}
    for part in [p.strip() for p in group.split(",")]:
        w = part.split(None, 1)
        if part in ("setup", "hold"):
            g["kind"] = part
        elif len(w) == 2 and w[0] in ("pin", "related", "when"):
            g[w[0]] = w[1]
        else:
            raise kit.CheckError(f"{where}: group part '{part}' is not pin P, related R, setup, hold or when W")
    if "pin" not in g and not all(e == "cell_leakage_power" or e == "leakage_power" for e in entries):
        raise kit.CheckError(f"{where}: the group names no pin")
    p, r = g.get("pin"), g.get("related")
    out = []
    for e in entries:
        if e in TIMING and r:
            want = [k for k in numbers if re.fullmatch(rf"timing/{re.escape(p)}/{re.escape(r)}/[^/]+/{e}", k)]
        elif e in ("rise_power", "fall_power"):
            want = [k for k in numbers if re.fullmatch(rf"power/{re.escape(p)}/{re.escape(r)}/[^/]+/{e}", k)] \
                if r else [f"hidden/{p}/{e}"]
        elif e in ("rise_constraint", "fall_constraint") and r and "kind" in g:
            want = [f"constraint/{p}/{r}/{g['kind']}/{e.split('_')[0]}"]
        elif e == "capacitance":
            want = [f"cap/{p}/rise", f"cap/{p}/fall"]
        elif e in ("rise_capacitance", "fall_capacitance"):
            want = [f"cap/{p}/{e.split('_')[0]}"]
        elif e in ("min_pulse_width_high", "min_pulse_width_low"):
            want = [f"mpw/{p}/{e.rsplit('_', 1)[1]}"]
        elif e == "cell_leakage_power":
            want = [k for k in numbers if k.startswith("leak/")]
        elif e == "leakage_power" and "when" in g:
            want = [f"leak/{g['when']}"]
        else:
            raise kit.CheckError(f"{where}: entry '{e}' of group '{group}' is not one this test knows")
        if not want or any(k not in numbers for k in want):
            raise kit.CheckError(f"{where}: the Liberty has no {e} in '{group}'")
        out += [k for k in want if k not in out]
    return out


def damaged(where, f, cell, group, entries, ix, factor, out, tag):
    """Write the damaged copy; (path, [(key, index, old, new)])."""
    src = os.path.join(ROOT, f)
    lib = liberty.load(src)
    numbers = liberty.cell_numbers(lib, {cell: cellspec.Spec(cell)})[cell]
    keys = keys_of(where, numbers, group, entries)
    edits = [(cell, liberty.key_text(k), ix if isinstance(numbers[k], list) else None, factor) for k in keys]
    text, done = liberty.scaled_copy(src, edits)
    path = os.path.join(out, tag + ".lib")
    liberty.write_atomic(path, text)
    return path, [(k, i, old, new) for (_, k, i, old, new) in done]


def run_libchar(path, cell, out, tag):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "libchar.py"), "--lib", path, "--cell", cell,
                        "--reuse", "--work", os.path.join(out, tag + "_work"), "--jobs", "1"],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cases", default=FIXTURE)
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args()
    bad, n = 0, 0
    try:
        rel = kit.spec("lib.rel")
        same = kit.same_as_origin(FIXTURE) if os.path.abspath(a.cases) == FIXTURE else None
        if same is not None:
            n += 1
            bad += not same
            print(f"{'ok ' if same else 'BAD'} {kit.shown(FIXTURE)}: the copy "
                  f"{'equals' if same else 'differs from'} its origin in the shared cases folder")
        for k, (where, f, cell, group, entries, ix, factor) in enumerate(read_rows(a.cases)):
            for tag, fac, want in ((f"case{k}", factor, 1), (f"case{k}_inside", 1 - rel / 2, 0),
                                   (f"case{k}_past", 1 - 2 * rel, 1)):
                path, done = damaged(where, f, cell, group, entries, ix, fac, a.out, tag)
                same = liberty.regen(path) == open(path).read()
                rc, out = run_libchar(path, cell, a.out, tag)
                if rc == 2:
                    raise kit.CheckError(f"{where}: libchar.py: {out.strip().splitlines()[-1]}")
                named = all(re.search(re.escape(key) + r"\b", out) for key, _, _, _ in done) if want else True
                ok = same and rc == want and named
                n += 1
                bad += not ok
                what = "; ".join(f"{key}{libchar.at_text(i)} {old:g} -> {new:g}"
                                 for key, i, old, new in done)
                print(f"{'ok ' if ok else 'BAD'} {where} x {fac:g}: {what}: libchar "
                      f"{'fails' if rc == 1 else 'passes'} (want {'fail' if want else 'pass'})"
                      f"{'' if named else ', without naming every damaged entry'}"
                      f"{'' if same else '; the copy is not what make views writes from its numbers'}")
                if not ok:
                    print("    " + "\n    ".join(out.strip().splitlines()[-6:]))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"libdamage: {n - bad} of {n} cases as expected")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
