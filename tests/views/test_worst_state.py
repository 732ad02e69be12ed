#!/usr/bin/env python3
"""The characteriser keeps the worst state (no simulation: the benches are replaced by
made-up numbers; the cells' areas from the committed LEF). Each reduction that writes a
Liberty number from several states or edges gets unequal inputs in both orders and must give
the largest. CASEs (default: all; each runs its part alone):
  cap          a pin's rise and fall capacitance over the states it is measured in (char.assemble);
  hidden       hidden power, element-wise over the states (char.assemble);
  arcs         a timing arc's delay, transition and internal-energy tables, element-wise over
               the events (states) that give one output edge (char.arc_tables, on hvmux2_x1's
               A -> Y);
  capacitance  a pin's `capacitance`: the larger of rise and fall (liberty.cell_text);
  figures      bench/figures.py's C_in (reports/cells.md): the largest over a pin's edges and states;
  mpw          min_pulse_width over the states whose pulse captures a new Q (char.jobs_for on
               hvdff_tg, sim.Bench and sim.min_pulse replaced), and its probe: a width passes
               only when every state passes there.

    test_worst_state.py [CASE ...]

One line per failed check and a closing count; exit 0 when all hold, 1 otherwise.
"""
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellspec  # noqa: E402
import char  # noqa: E402
import liberty  # noqa: E402
import sim  # noqa: E402
import figures  # noqa: E402
from tally import COUNT, FAILS, check, spec_rows  # noqa: E402,F401


def orders(items):
    return [list(items), list(reversed(items))]


def main():
    cases = ("cap", "hidden", "arcs", "capacitance", "figures", "mpw")
    names = sys.argv[1:] or list(cases)
    for n in names:
        if n not in cases:
            print(f"worst_state: no case {n} (cases: {', '.join(cases)})")
            sys.exit(2)
    sizes = cellspec.lef_sizes(os.path.join(ROOT, "lib", "tuffslice_hv.lef"))
    mux = cellspec.Spec("hvmux2_x1", sizes=sizes)
    # capacitance and hidden power over states
    for parts in orders([{("capst", "S", "rise", 0): 0.016, ("capst", "S", "fall", 0): 0.023},
                         {("capst", "S", "rise", 1): 0.024, ("capst", "S", "fall", 1): 0.015}]):
        if "cap" not in names:
            break
        num = char.assemble(mux, parts, arcs=False)
        check(num["cap/S/rise"] == 0.024 and num["cap/S/fall"] == 0.023,
              f"capacitance over states: rise {num['cap/S/rise']} (want 0.024), fall {num['cap/S/fall']} (want 0.023)")
    for parts in orders([{("hidst", "A", "rise", 0): [1.0, 5.0, -3.0]}, {("hidst", "A", "rise", 1): [3.0, 2.0, -1.0]}]):
        if "hidden" not in names:
            break
        num = char.assemble(mux, parts, arcs=False)
        check(num["hidden/A/rise_power"] == [3.0, 5.0, -1.0],
              f"hidden power over states: {num['hidden/A/rise_power']} (want [3.0, 5.0, -1.0])")
    # arc tables over the events of one output edge
    arc = next(a for a in mux.arcs if a["related"] == "A" and len(a["edges"].get("rise", [])) == 2)
    n = len(sim.SLEWS) * len(sim.LOADS)
    keys = [k for k, _ in arc["edges"]["rise"]]
    small = {"delay": 1.0, "slew": 2.0, "energy": 3.0}
    large = {"delay": 4.0, "slew": 5.0, "energy": 6.0}
    for vals in orders([small, large]) if "arcs" in names else []:
        events = {}
        for key, v in zip(keys, vals):
            events[mux.event_index[key]] = [{arc["out"]: dict(v)} for _ in range(n)]
        for key in [k for lst in arc["edges"].values() for k, _ in lst if mux.event_index[k] not in events]:
            events[mux.event_index[key]] = [{arc["out"]: dict(small)} for _ in range(n)]
        tabs = char.arc_tables(mux, arc, events)
        got = (tabs["cell_rise"][0][0], tabs["rise_transition"][5][5], tabs["rise_power"][2][3])
        check(got == (4.0, 5.0, 6.0), f"hvmux2_x1 A->Y rise tables over two states: {got} (want (4.0, 5.0, 6.0))")
    # `capacitance` of a pin: the larger edge
    for cr, cf in ((0.002, 0.02), (0.02, 0.002)) if "capacitance" in names else ():
        num = {k: v for k, v in liberty.committed_numbers("tt", {"hvmux2_x1": mux})["hvmux2_x1"].items()}
        num["cap/S/rise"], num["cap/S/fall"] = cr, cf
        text = "\n".join(liberty.cell_text(mux, num))
        pin = text[text.index("pin (S)"):]
        cap = float(pin[pin.index("capacitance :") + 13:].split(";")[0])
        check(cap == 0.02, f"capacitance of S with rise {cr}, fall {cf}: {cap} (want 0.02)")
    # the figures bench's C_in (reports/cells.md): the largest of a pin's edges and states
    for samples in orders([2.7e-15, 23.1e-15, 2.8e-15]) if "figures" in names else []:
        got = figures.worst_cin({"D": samples})["D"]
        check(got == 23.1e-15, f"bench/figures.py C_in over {samples}: {got} (want 2.31e-14)")
    # min_pulse_width over states, and its probes
    if "mpw" not in names:
        return finish(names)
    ff = cellspec.Spec("hvdff_tg", sizes=sizes)
    check(len(ff.mpw["high"]) >= 2, f"hvdff_tg: {len(ff.mpw['high'])} states of the high pulse (want 2 or more)")
    real, real_bench = sim.min_pulse, sim.Bench
    sim.Bench = lambda *a, **k: None   # the replaced min_pulse needs no deck (and no extracted netlist)
    work = tempfile.mkdtemp(prefix="worst_state_", dir=os.path.join(ROOT, "build"))
    try:
        for widths in orders([0.22, 0.26]):
            calls = []

            def fake(*args, probes=None):
                k = len(calls)
                calls.append(args)
                w = widths[k % len(widths)]
                return w if probes is None else [p >= w for p in probes]
            sim.min_pulse = fake
            job = next(f for _, name, f in char.jobs_for(ff, "tt", work=work) if name == "pulse width high")
            got = set(job().values())
            check(got == {0.26}, f"hvdff_tg min_pulse_width high over states {widths}: {got} (want 0.26)")
            committed = dict(liberty.committed_numbers("tt", {"hvdff_tg": ff})["hvdff_tg"])
            for v, want in ((0.26, (False, True)), (0.22, (False, False))):
                for k in ff.mpw_keys("high"):
                    committed[k] = v
                calls.clear()
                job = next(f for _, name, f in char.jobs_for(ff, "tt", committed=committed, margin=lambda x: 0.01,
                                                            work=work) if name == "pulse width high")
                res = {r[1:] for r in job().values()}
                check(res == {want}, f"hvdff_tg pulse width high {v} probed at -/+ 0.01 over states {widths}: "
                      f"{res} (want {want})")
    finally:
        sim.min_pulse, sim.Bench = real, real_bench
    finish(names)


def finish(names):
    if FAILS:
        print(f"worst_state: {len(FAILS)} of {COUNT[0]} checks failed")
        sys.exit(1)
    print(f"worst_state: {COUNT[0]} checks hold ({', '.join(names)}): the worst state is kept in both orders")


if __name__ == "__main__":
    main()
