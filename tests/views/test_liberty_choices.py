#!/usr/bin/env python3
"""The choices of the Liberty writer and of the views made from it, on made-up numbers and
made-up specs (no simulation): each least, greatest or nearest choice on unequal inputs in
both orders, each gate one step inside and one step past its limit, and one item failing
among items that pass.

    test_liberty_choices.py [CASE ...]

CASEs (default: all; each runs its part alone):
  maxcap     liberty.max_capacitance of an output: the largest table load at which the
             largest output transition of its driving arcs at the fastest input slew (row 0)
             stays within max_transition (the largest table slew); one arc's rise or fall
             transition at the largest load one step (1e-4 ns, the Liberty's fifth digit at
             2.5 ns) past max_transition among arcs that pass moves it one load down, one
             step inside or at it does not; each arc and edge in turn (first and last); the
             disable arcs and the other outputs' arcs do not count; the slower rows do not
  default    liberty.library_max_capacitance (default_max_capacitance of the header): the
             least max_capacitance over the cells' outputs, in both orders of the cells and of
             a cell's outputs; tie cells carry none
  specify    verilog.constraint_at ($setuphold of the timed Verilog, the datasheet): the larger
             of the rise and fall constraint at the 0.15 ns point, each the larger once
  nearest    cellspec.nearest_state: the known state of the shortest path from power-up, the
             least of a tie, any state when none is known; nodes in both orders
  minimise   model.minimise (the Liberty's functions): the cover with the fewest literals,
             then the least text, among covers of as many cubes
  sequences  model.run_sequences (Icarus on hvinv_x1's model): sequences of unequal length,
             in both orders, each read back whole

One line per failed check and a closing count; exit 0 when all hold, 1 otherwise.
"""
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellspec  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
import liberty  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402
import verilog  # noqa: E402
from tally import COUNT, FAILS, check  # noqa: E402

STEP = 1e-4   # ns: the resolution of a transition of about 2.5 ns written with 5 significant digits


class FakeSpec:
    def __init__(self, cell, arcs, outs, kind="logic"):
        self.cell, self.arcs, self.outs, self.kind = cell, arcs, outs, kind


def arc(out, related, typ="combinational"):
    return {"out": out, "related": related, "type": typ}


def transitions(spec, row0=None, slow=10.0):
    """Made-up transition tables of every arc of spec: row 0 (the fastest slew) rising with the
    load up to 2.45 ns, the slower rows `slow` (past max_transition)."""
    row0 = row0 or [0.1, 0.3, 0.8, 1.6, 2.2, 2.45]
    num = {}
    for a in spec.arcs:
        for e in ("rise", "fall"):
            num[f"timing/{a['out']}/{a['related']}/{a['type']}/{e}_transition"] = \
                [list(row0)] + [[slow] * len(sim.LOADS) for _ in sim.SLEWS[1:]]
    return num


def max_cap(spec, o, num):
    """liberty.max_capacitance, or the text of the error it stops with."""
    try:
        return liberty.max_capacitance(spec, o, num)
    except cellspec.kit.CheckError as e:
        return str(e)


def maxcap():
    mx, loads = liberty.MAX_TRANSITION, sim.LOADS
    check(mx == max(sim.SLEWS) == sim.SLEWS[-1], f"max_transition {mx} ns is the largest table slew")
    spec = FakeSpec("c", [arc("Y", "A"), arc("Y", "B"), arc("Y", "E", "three_state_disable"), arc("Z", "A")], ["Y", "Z"])
    base = transitions(spec)
    got = max_cap(spec, "Y", base)
    check(got == loads[-1], f"every transition within at every load (the slower rows past it): {got} (want {loads[-1]})")
    for key in [k for k in base if "/Y/" not in k or "three_state_disable" in k]:
        num = {k: [r[:] for r in v] for k, v in base.items()}
        num[key][0] = [2 * mx] * len(loads)
        got = max_cap(spec, "Y", num)
        check(got == loads[-1], f"{key} past max_transition at every load does not count for Y: {got}")
    for key in [k for k in base if k.startswith("timing/Y/") and "three_state" not in k]:
        for t, want in ((mx + STEP, loads[-2]), (mx, loads[-1]), (mx - STEP, loads[-1])):
            num = {k: [r[:] for r in v] for k, v in base.items()}
            num[key][0][-1] = t
            got = max_cap(spec, "Y", num)
            check(got == want, f"{key} at the largest load {t:.5f} ns (max_transition {mx:g}), the other arcs within: "
                               f"{got} pF (want {want})")
    # a transition past the limit at a middle load only: the largest load within is still taken
    num = {k: [r[:] for r in v] for k, v in base.items()}
    num["timing/Y/B/combinational/fall_transition"][0][2] = mx + STEP
    got = max_cap(spec, "Y", num)
    check(got == loads[-1], f"past max_transition at load {loads[2]} alone: the largest load within, {got} (want "
                            f"{loads[-1]})")


def default():
    loads = sim.LOADS
    one = FakeSpec("c1", [arc("Y", "A")], ["Y"])
    two = FakeSpec("c2", [arc("Y", "A"), arc("Z", "A")], ["Y", "Z"])
    tie = FakeSpec("c3", [], ["H"], kind="tie")
    n1 = transitions(one)
    n2 = transitions(two)
    for e in ("rise", "fall"):
        n2[f"timing/Z/A/combinational/{e}_transition"][0][3:] = [3.0, 3.0, 3.0]   # Z: max_capacitance loads[2]
    specs = {"c1": one, "c2": two, "c3": tie}
    numbers = {"c1": n1, "c2": n2, "c3": {}}
    for cells in (["c1", "c2", "c3"], ["c3", "c2", "c1"]):
        got = liberty.library_max_capacitance(specs, numbers, cells)
        check(got == loads[2], f"default_max_capacitance over {cells}: {got} (want {loads[2]}, c2's Z)")
    two.outs = ["Z", "Y"]
    got = liberty.library_max_capacitance(specs, numbers, ["c1", "c2", "c3"])
    check(got == loads[2], f"default_max_capacitance with c2's outputs in the other order: {got} (want {loads[2]})")
    n1 = transitions(one)
    for e in ("rise", "fall"):
        n1[f"timing/Y/A/combinational/{e}_transition"][0][1:] = [3.0] * 5         # c1's Y: loads[0]
    numbers["c1"] = n1
    for cells in (["c1", "c2", "c3"], ["c3", "c2", "c1"]):
        got = liberty.library_max_capacitance(specs, numbers, cells)
        check(got == loads[0], f"default_max_capacitance over {cells}, c1's the least: {got} (want {loads[0]})")


def specify():
    k = sim.C_SLEWS.index(verilog.SPEC_CSLEW)
    for r, f in ((0.03, 0.05), (0.05, 0.03), (-0.02, -0.04), (-0.04, -0.02)):
        num = {}
        for e, v in (("rise", r), ("fall", f)):
            t = [[9.0] * len(sim.C_SLEWS) for _ in sim.C_SLEWS]
            t[k][k] = v
            num[f"constraint/D/CLK/setup/{e}"] = t
        got = verilog.constraint_at(num, "D", "CLK", "setup", "c")
        check(got == (r if r > f else f), f"$setuphold of rise {r:g}, fall {f:g} ns: {got} (want the larger)")


class FakeModel:
    def __init__(self, nodes, known):
        self.nodes, self._known = nodes, known

    def known_nodes(self):
        return list(self._known)


def nearest():
    a, b, c, d = (1, ("1",)), (0, ("x",)), (2, ("0",)), (3, ("0",))
    paths = {a: [0, 1, 3, 1], b: [0], c: [0, 2, 3], d: [0, 2, 3]}
    for order in ([a, b, c, d], [d, c, b, a]):
        nodes = {n: paths[n] for n in order}
        got = cellspec.nearest_state(FakeModel(nodes, [n for n in order if n != b]))
        check(got == c, f"nearest known state of {order}: {got} (want {c}: the shortest known path, the least of "
                        f"the tie with {d})")
        got = cellspec.nearest_state(FakeModel(nodes, []))
        check(got == b, f"nearest state of {order}, none known: {got} (want {b})")


def minimise():
    for names, on, off, want in ((["A", "B", "C", "D"], {2, 3, 11}, {7, 10, 12, 13}, "(A & !C) | (!A & !D)"),
                                 (["A", "B", "C"], {1}, {2, 4, 5, 6}, "!B & !C"),
                                 (["A", "B", "C"], {2, 4, 5, 6}, {3}, "!A | !B"),
                                 (["A", "S", "B"], {1, 5, 6, 7}, {0, 2, 3, 4}, "(A & !S) | (S & B)")):
        got = model.minimise(names, on, off)
        check(got == want, f"minimise {names} on {sorted(on)} off {sorted(off)}: {got!r} (want {want!r})")


def sequences():
    work = os.path.join(ROOT, "build", "check", "liberty_choices")
    os.makedirs(work, exist_ok=True)
    ins, outs = model.model_ports("hvinv_x1")
    short, long_ = [{"A": 1}], [{"A": 0}, {"A": 1}, {"A": 0}]
    with tempfile.TemporaryDirectory(dir=work) as tmp:
        for seqs, want in (([short, long_], [["0"], ["1", "0", "1"]]), ([long_, short], [["1", "0", "1"], ["0"]])):
            try:
                vals = [[g["Y"] for g in s] for s in model.run_sequences("hvinv_x1", ins, outs, seqs, tmp)]
            except cellspec.kit.CheckError as e:
                vals = str(e)
            check(vals == want, f"hvinv_x1 sequences of {[len(s) for s in seqs]} steps: {vals} (want {want})")


CASES = {"maxcap": maxcap, "default": default, "specify": specify, "nearest": nearest, "minimise": minimise,
         "sequences": sequences}


def main():
    names = named.pick("test_liberty_choices", CASES, sys.argv[1:])
    for n in names:
        CASES[n]()
    print(f"test_liberty_choices: {COUNT[0] - len(FAILS)} of {COUNT[0]} checks hold ({', '.join(names)})")
    sys.exit(1 if FAILS else 0)


if __name__ == "__main__":
    main()
