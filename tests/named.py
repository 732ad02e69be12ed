"""The named cases of the fast tests (the tests the mutant inventory runs, tests/mutants/):
each test runs the cases named on its command line, or all of them, and refuses an unknown
name. For the tests that keep no tally of their own: expect, orders and finish."""
import sys

FAILS = []


def of(namespace):
    """{NAME: function} of the case_NAME functions of a test module's namespace, in order."""
    return {k[len("case_"):]: v for k, v in namespace.items() if k.startswith("case_")}


def pick(label, cases, asked, extra=()):
    """The cases to run: those asked for, else every one of cases and then extra; an unknown
    name exits 2 naming the known ones."""
    names = list(asked) or list(cases) + list(extra)
    bad = [n for n in names if n not in cases and n not in extra]
    if bad:
        print(f"{label}: no case {', '.join(bad)} (cases: {', '.join(list(cases) + list(extra))})", file=sys.stderr)
        sys.exit(2)
    return names


def run_tally(label, cases, tally, name, what):
    """Run the cases named on the command line (all by default), each given the tally (one
    with note and finish, as bench/seu/common.Tally); finish prints the verdict as name."""
    names = pick(label, cases, sys.argv[1:])
    for n in names:
        cases[n](tally)
    tally.finish(name, f"{what} ({', '.join(names)})")


def expect(ok, what):
    """One check: printed, and kept when it fails."""
    print(f"{'ok' if ok else 'FAIL'}: {what}")
    if not ok:
        FAILS.append(what)


def orders(xs):
    """The list as given and reversed (the least first and last)."""
    return [list(xs), list(reversed(xs))]


def run(label, cases):
    """Run the cases named on the command line (all by default); the verdict line last; exit 0
    when every check held, 1 otherwise."""
    names = pick(label, cases, sys.argv[1:])
    for n in names:
        cases[n]()
    print(f"{label}: {'FAIL' if FAILS else 'pass'} ({', '.join(names)}; {len(FAILS)} failed)")
    sys.exit(1 if FAILS else 0)
