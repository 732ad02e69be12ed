#!/usr/bin/env python3
"""The judged figure of the topology experiments (bench/topology/misc.py) that needs no
simulation, on made-up pairs: the fewest flipping pairs that any split of a latch's storage
nodes into two halves leaves inside one half (misc.fewest_inside, what `misc.py pairs`
compares with the flipping pairs cells/<cell>/pairs leaves unlisted).

    python3 tests/seu/test_topology.py

Checked: the least over the splits (not the greatest), with the nodes and the flipping
pairs given in one order and reversed: four nodes whose flipping pairs a split can all put
across (0; the worst split leaves 3), a triangle of flipping pairs (1; every split leaves
one inside, the worst all 3), the same triangle with a pair that must lie across (still 1),
and a pair that must lie across together with one that makes that impossible (None).
Exit 0 if all pass, 1 otherwise.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "topology"))
import misc  # noqa: E402
import common  # noqa: E402  (bench/seu, on the path through misc)


def pairs(*names):
    return [frozenset(p.split("+")) for p in names]


def main():
    t = common.Tally()
    cases = [
        ("four nodes, every flipping pair can lie across", ["A", "B", "C", "D"], pairs("A+B", "C+D", "A+C"), [], 0),
        ("a triangle of flipping pairs", ["A", "B", "C", "D"], pairs("A+B", "B+C", "A+C"), [], 1),
        ("a triangle, A+B kept across", ["A", "B", "C", "D"], pairs("A+B", "B+C", "A+C"), pairs("A+B"), 1),
        ("A+B, B+C and A+C all kept across (impossible)", ["A", "B", "C"], pairs("A+B"),
         pairs("A+B", "B+C", "A+C"), None),
    ]
    for what, nodes, flips, must, want in cases:
        for order in ("given", "reversed"):
            n, f = (nodes, flips) if order == "given" else (nodes[::-1], flips[::-1])
            got = misc.fewest_inside(n, f, must)
            t.note(got == want, f"fewest_inside, {what}, nodes and pairs {order}: {got} (want {want})")
    t.finish("seu topology", "checks of the fewest flipping pairs inside one half")


if __name__ == "__main__":
    sys.exit(main())
