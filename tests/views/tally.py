"""Shared by the tests of tests/views: the tally of checks each test prints, and
tech/spec.tsv read here, apart from checks/kit.py (so that a test compares a check's limits
with the specification by a reader of its own)."""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FAILS = []
COUNT = [0]


def check(ok, what):
    """Count one check; print and keep it when it fails."""
    COUNT[0] += 1
    if not ok:
        FAILS.append(what)
        print(f"FAIL {what}", flush=True)


def spec_rows():
    """{name: value} of tech/spec.tsv."""
    out = {}
    for line in open(os.path.join(ROOT, "tech", "spec.tsv")):
        if line.strip() and not line.lstrip().startswith("#"):
            t = line.rstrip("\n").split("\t")
            out[t[0]] = float(t[1])
    return out
