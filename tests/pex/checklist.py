"""One line per check of a test script, and its verdict: the failed checks named, exit 1."""
import sys

FAILED = []


def check(ok, what):
    print(f"{'ok  ' if ok else 'FAIL'} {what}", flush=True)
    if not ok:
        FAILED.append(what)


def finish(name):
    print(f"{name}: {'FAIL: ' + '; '.join(FAILED) if FAILED else 'pass'}")
    sys.exit(1 if FAILED else 0)
