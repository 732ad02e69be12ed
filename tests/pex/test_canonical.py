#!/usr/bin/env python3
"""The published extractions are in one form whatever names and line order Magic gave them
(checks/pex.py canonical_rc).

    python3 tests/pex/test_canonical.py [CELL ...]

For each cell (default hvdff_rh1 and hvinv_x1) its published R-C netlist build/pex/CELL.spice:
  - it is its own canonical form;
  - three copies with the R and C lines shuffled and every net's sub-nodes renamed among
    themselves (seeds 1, 2, 3: what two Magic runs on one layout differ by) give the
    published text again;
  - a copy with one resistor's value changed, and one with a device terminal moved to another
    sub-node of its net, do not (the form keeps what the circuit is).
And Magic itself (checks/pex.py magic_extract): two extractions of the first cell, from run
folders of different path lengths and with environments of different sizes, give the same
raw netlist byte for byte.
Prints one line per check; exit 0 when all hold, 1 otherwise.
"""
import os
import random
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import pex  # noqa: E402
from common import Tally  # noqa: E402

T = Tally()
check = T.note


def split(text):
    lines = text.splitlines()
    body = [i for i, l in enumerate(lines) if l[:1] in ("X", "R", "C")]
    return lines[:body[0]], lines[body[0]:body[-1] + 1], lines[body[-1] + 1:]


def scrambled(text, seed):
    """R and C lines shuffled, each net's sub-nodes renamed among themselves."""
    rng = random.Random(seed)
    head, body, tail = split(text)
    subs = sorted({w for l in body for w in l.split()[1:3 if l[0] in "RC" else 5] if pex.SUBNODE.match(w)})
    by_root = {}
    for n in subs:
        by_root.setdefault(pex.SUBNODE.match(n).group(1), []).append(n)
    ren = {}
    for names in by_root.values():
        new = list(names)
        rng.shuffle(new)
        ren.update(zip(names, new))
    devs = [l for l in body if l[0] == "X"]
    rc = [l for l in body if l[0] in "RC"]
    rng.shuffle(rc)
    out = [" ".join(ren.get(w, w) for w in l.split()) for l in devs + rc]
    return "\n".join(head + out + tail) + "\n"


def damaged(text, how):
    head, body, tail = split(text)
    if how == "value":
        k = next(i for i, l in enumerate(body) if l[0] == "R")
        t = body[k].split()
        t[3] = f"{float(t[3]) * 1.5:g}"
        body[k] = " ".join(t)
    else:
        # a device terminal moved to another sub-node of the same net
        subs = {}
        for l in body:
            for w in l.split()[1:]:
                m = pex.SUBNODE.match(w)
                if m:
                    subs.setdefault(m.group(1), set()).add(w)
        k, j, other = next((i, j, sorted(subs[pex.SUBNODE.match(w).group(1)] - {w})[0])
                           for i, l in enumerate(body) if l[0] == "X"
                           for j, w in enumerate(l.split()[1:5], 1)
                           if pex.SUBNODE.match(w) and len(subs[pex.SUBNODE.match(w).group(1)]) > 1)
        t = body[k].split()
        t[j] = other
        body[k] = " ".join(t)
    return "\n".join(head + body + tail) + "\n"


def main():
    cells = sys.argv[1:] or ["hvdff_rh1", "hvinv_x1"]
    for cell in cells:
        path = os.path.join(ROOT, "build", "pex", cell + ".spice")
        if not os.path.exists(path):
            check(False, f"{cell}: no published extraction ({os.path.relpath(path, ROOT)}; run make pex)")
            continue
        text = open(path).read()
        check(pex.canonical_rc(text) == text, f"{cell}: the published netlist is its own canonical form")
        for seed in (1, 2, 3):
            s = scrambled(text, seed)
            check(s != text and pex.canonical_rc(s) == text,
                  f"{cell}: shuffled and renamed (seed {seed}) gives the published text")
        for how in ("value", "terminal"):
            check(pex.canonical_rc(damaged(text, how)) != text,
                  f"{cell}: {'a resistor value changed' if how == 'value' else 'a device terminal moved'}: the form differs")
    # Magic itself: two extractions of the first cell, from run folders of different path
    # lengths and with different environments, give the same raw netlist byte for byte
    raw = []
    for k, extra in enumerate(("", "x" * 40)):
        d = os.path.join(ROOT, "build", "tests", "pex", "determinism" + extra, str(k))
        os.environ["TUFF_TEST_PAD"] = "y" * (k * 300)
        ok, _ = pex.run_pex(cells[0], run_dir=d, publish_out=False)
        path = os.path.join(d, f"{cells[0]}_ctx.rc.spice")
        raw.append(open(path).read() if ok and os.path.exists(path) else None)
    os.environ.pop("TUFF_TEST_PAD", None)
    check(raw[0] is not None and raw[0] == raw[1],
          f"{cells[0]}: two Magic runs from different folders and environments give one raw netlist")
    T.finish("test_canonical", "checks of the canonical form of the extractions")


if __name__ == "__main__":
    main()
