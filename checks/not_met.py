#!/usr/bin/env python3
"""The one list of figures not yet met (tech/not-met.tsv): read it strictly, print it, and
gate a release on it.

    not_met.py print [--list FILE]     every row, as `make check` prints it at its end (exit 0)
    not_met.py release [--list FILE]   exit 1 while the list holds a row, 0 when it is empty

The file is tab-separated: comment lines start with '#', the first other line is the header
`figure, target, measured, command, why it matters`, then one row per figure with all five
fields filled and no figure twice. Rows never fail `make check`: they are printed so that
nobody forgets them, and `make release` refuses while one remains. A malformed file is an
error naming the file and line (exit 2).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

LIST = os.path.join(kit.ROOT, "tech", "not-met.tsv")
HEADER = ("figure", "target", "measured", "command", "why it matters")


def read(path):
    """[{field: value}] of the rows; CheckError naming file:line on anything malformed."""
    rel = os.path.relpath(path, kit.ROOT) if path.startswith(kit.ROOT + os.sep) else path
    if not os.path.exists(path):
        raise kit.CheckError(f"{rel}: missing (the list of figures not yet met; an empty list is its header line)")
    rows, header, seen = [], None, {}
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\n")
            if not line.strip() or line.startswith("#"):
                continue
            t = line.split("\t")
            if header is None:
                if tuple(x.strip() for x in t) != HEADER:
                    raise kit.CheckError(f"{rel}:{n}: want the header line: {' TAB '.join(HEADER)}")
                header = n
                continue
            if len(t) != len(HEADER):
                raise kit.CheckError(f"{rel}:{n}: want {len(HEADER)} tab-separated fields ({', '.join(HEADER)}), got {len(t)}")
            empty = [h for h, v in zip(HEADER, t) if not v.strip()]
            if empty:
                raise kit.CheckError(f"{rel}:{n}: empty field: {', '.join(empty)}")
            fig = t[0].strip()
            if fig in seen:
                raise kit.CheckError(f"{rel}:{n}: figure listed twice (first on line {seen[fig]}): {fig}")
            seen[fig] = n
            rows.append(dict(zip(HEADER, (v.strip() for v in t)), line=n))
    if header is None:
        raise kit.CheckError(f"{rel}: no header line ({' TAB '.join(HEADER)})")
    return rows, rel


def show(rows, rel):
    print(f"not met: {len(rows)} figure{'s' if len(rows) != 1 else ''} in {rel}"
          + (" (none: a release may be cut)" if not rows else " (no release while one remains)"))
    for i, r in enumerate(rows, 1):
        print(f"  {i:2d}. {r['figure']}: target {r['target']}; measured {r['measured']}")
        print(f"      by: {r['command']}")
        print(f"      why: {r['why it matters']}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("action", choices=("print", "release"))
    ap.add_argument("--list", default=LIST, help="the list (default tech/not-met.tsv)")
    a = ap.parse_args()
    try:
        rows, rel = read(os.path.abspath(a.list))
    except (kit.CheckError, OSError, UnicodeDecodeError) as e:
        kit.die(str(e))
    if a.action == "print":
        show(rows, rel)
        return
    if rows:
        print(f"release: refused: {len(rows)} figure{'s' if len(rows) != 1 else ''} not yet met in {rel} "
              f"(first: {rows[0]['figure']}, line {rows[0]['line']}); `make check` prints them all", file=sys.stderr)
        sys.exit(1)
    print(f"release: {rel} holds no row")


if __name__ == "__main__":
    main()
