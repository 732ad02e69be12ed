#!/usr/bin/env python3
"""The CI time's verdict of make ci-bench (scripts/ci_bench.sh): a run's wall time against the
limit of tech/spec.tsv ci.minutes, whole seconds.

    ci_time.py SECONDS

Prints `within` (at most the limit) or `OVER` and the limit in minutes.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402


def verdict(secs):
    """'within' when secs is at most the limit (ci.minutes x 60 s), else 'OVER'."""
    return "within" if secs <= kit.spec("ci.minutes") * 60 else "OVER"


if __name__ == "__main__":
    try:
        secs = int(sys.argv[1])
    except (IndexError, ValueError):
        kit.die("usage: ci_time.py SECONDS (whole seconds)")
    print(f"{verdict(secs)} {kit.spec('ci.minutes'):g}")
