#!/usr/bin/env python3
"""Assertions of the SEU proof on the results of bench/seu/seu.py.

    check.py NAME [--results build/seu/check/results.json] [--verdict FILE] [--cells a,b]

NAME:
  baseline  hvdff_tg, on its extracted netlist, shows a finite upset charge, and the sweep ceiling is at
            least seu.baseline_factor (tech/spec.tsv) times its lowest upset charge
  ref       hvseila_ref shows a finite upset charge at both vulnerable nodes, Y struck from 1
            (NMOS drain hit) and Z struck from 0 (PMOS drain hit), at every corner of the run
            with at least one pulse shape (the cases that hold are listed)
  hold      hvseila_imp, hvpplat, hvdff_rh1, hvdff_rh2 (or --cells) hold at every struck node,
            state, pulse and corner up to the ceiling (the run's, which must be at least
            tech/spec.tsv seu.ceiling), by the criterion of
            engine.criterion_text() (a run back by the late looks, a late recovery, holds);
            every exception is listed and fails; the verdict states the criterion and counts
            the runs held by a late recovery per cell (nodes, corners, charges)
  clock     the clock-net test of hvdff_rh1, hvdff_rh2 (or --cells): <cell>_clock holds at
            every clock net, state, pulse and corner up to the ceiling, and the planted
            one-chain copy <cell>_1chain (faults.py, fault 3) flips under a chain-A clock-net strike at
            every corner and pulse shape (in at least one state)
  fault1    planted fault 1: hvseila_imp with the rewiring reverted (bench/seu/faults.py,
            generated from the netlist the engine uses for hvseila_imp; the same revert on
            the schematic is netgen-identical to hvseila_ref's) shows a finite upset charge
  fault2    planted fault 2: the latch with both halves on one clock chain (hvdcb_x2 with
            chain B's outputs removed) flips under a strike on the surviving chain's output
            (CKA or CKAN) at every corner with at least one pulse shape (the corner/pulse
            combinations where it held are listed; on the extracted netlists eq. (1) at
            T = 50 ps did not flip it up to the ceiling, the double exponential did) (in at least one holding state: a
            single clock net opens only one side of both tristate inverters, CKA low the
            PMOS side, CKAN high the NMOS side, so each can write only one value), while the
            real two-chain latch holds under the same pulses: same node, state, corner and
            shape, at every grid charge up to the ceiling and every charge that flipped the
            copy
Every verdict names the netlist each cell ran on (extracted or schematic). A cell the
assertion needs that could not be loaded (e.g. listed but not extracted), or whose golden
runs or simulations failed, fails the assertion (never skipped). Details on stdout, the
one-line verdict last (and in --verdict). Exit 0 pass, 1 fail, 2 error.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
from common import kit  # noqa: E402

TG = "hvdff_tg"
REF = "hvseila_ref"
HOLD = ("hvseila_imp", "hvpplat", "hvdff_rh1", "hvdff_rh2")
# the reference latch's flaw: Y struck from 1 (NMOS drain), Z struck from 0 (PMOS drain)
VULNERABLE = (("Y", "N"), ("Z", "P"))
CLOCKED = ("hvdff_rh1", "hvdff_rh2")     # flip-flops of the clock-net test (two chains)
CLOCK_SUFFIX, ONECHAIN_SUFFIX = D.CLOCK_SUFFIX, D.ONECHAIN_SUFFIX
F1 = "fault1_reverted"
F2_ONE, F2_REAL = "fault2_onechain", "fault2_twochain"
FACTOR = kit.spec("seu.baseline_factor")   # tech/spec.tsv


def cases(data, cell):
    return [r for r in data["results"] if r["dut"] == cell]


def fmt_case(r):
    return f"{r['dut']} {r['corner']} {r['shape']} {r['state']} {r['node']} {r['hit']}"


def present(data, cell):
    """Problems that make the cell's results unusable (missing, golden or simulation errors,
    incomplete coverage)."""
    if cell in data["missing"]:
        return [f"required cell {cell}: {data['missing'][cell]}"]
    if cell not in data["duts"]:
        return [f"required cell {cell} was not part of this run ({data['meta']['command']})"]
    out = [e for e in data["errors"] if e.startswith(cell + " ")]
    info = data["duts"][cell]
    rs = cases(data, cell)
    for cn in data["meta"]["corners"]:
        for st in info["states"]:
            if f"{cell}|{cn}|{st['name']}" not in data["golden"]:
                out.append(f"{cell} {cn} {st['name']}: no usable golden run")
        for sh in data["meta"]["shapes"]:
            if not [r for r in rs if r["corner"] == cn and r["shape"] == sh]:
                out.append(f"{cell} {cn} {sh}: no case simulated")
    return out


def srcname(data, cell):
    s = data["duts"].get(cell, {}).get("source", "?")
    return "extracted" if s == "pex" else s


def lowest(rs, key="upset"):
    """(charge, case) of the case with the lowest figure `key` (upset, early, qcrit: the upper
    end of its bracket) among these, or (None, None) where none has one."""
    ups = [(r[key][1], r) for r in rs if not r.get("error") and r.get(key) and r[key][1] is not None]
    return min(ups, key=lambda x: x[0]) if ups else (None, None)


def lowest_upset(rs):
    return lowest(rs, "upset")


def a_baseline(data):
    det = present(data, TG)
    if det:
        return False, f"seu baseline: FAIL: {det[0]}", det
    if data["duts"][TG]["source"] != "pex":
        return False, f"seu baseline: FAIL: {TG} ran on its {data['duts'][TG]['source']} netlist, not the extracted one", det
    q, r = lowest_upset(cases(data, TG))
    ceil = data["meta"]["ceiling"]
    if q is None:
        return False, f"seu baseline: FAIL: {TG} held everywhere up to {ceil:g} fC: no upset charge to set the ceiling by", det
    lo = r["upset"][0]
    text = f"lowest upset charge of {TG} {q:g} fC (held at {lo:g}; {fmt_case(r)}), ceiling {ceil:g} fC = {ceil / q:.1f}x"
    if ceil < FACTOR * q:
        return False, f"seu baseline: FAIL: {text} < {FACTOR:g}x", det
    return True, f"seu baseline: PASS: {text} (>= {FACTOR:g}x; extracted)", det


def at_corners(data):
    """'at every corner of the run (tt, ss)': the corners a verdict covers, named (the run's,
    which need not be every corner of tech/corners.tsv)."""
    return f"at every corner of the run ({', '.join(data['meta']['corners'])})"


def a_ref(data):
    """Each vulnerable (node, hit) upsets at every corner of the run, with at least one pulse
    shape. Not with every shape: at ss with eq. (1) the reference latch is right again 2.5 ns
    after a Y strike at every charge up to the ceiling (reports/topology.md 5.2); every
    corner/pulse figure is in the details."""
    det = present(data, REF)
    if det:
        return False, f"seu ref: FAIL: {det[0]}", det
    rs = cases(data, REF)
    miss, found, held = [], [], []
    for node, hit in VULNERABLE:
        for cn in data["meta"]["corners"]:
            shown = False
            for sh in data["meta"]["shapes"]:
                sel = [r for r in rs if r["node"] == node and r["hit"] == hit and r["corner"] == cn and r["shape"] == sh]
                q, r = lowest_upset(sel)
                if q is None:
                    held.append(f"{node} {hit} {cn} {sh}")
                    det.append(f"{REF} {node} {hit} {cn} {sh}: NO upset up to {data['meta']['ceiling']:g} fC "
                               f"({len(sel)} cases)")
                else:
                    shown = True
                    found.append(q)
                    det.append(f"{REF} {node} {hit} {cn} {sh}: upset {q:g} fC ({fmt_case(r)}, {r['wrong']})")
            if not shown:
                miss.append(f"{node} {hit} {cn}")
    if miss:
        return False, (f"seu ref: FAIL: {REF} ({srcname(data, REF)}) holds with every pulse at {', '.join(miss)} "
                       f"(a finite upset charge is required at Y struck from 1 and Z struck from 0 {at_corners(data)})"), det
    return True, (f"seu ref: PASS: {REF} ({srcname(data, REF)}) upsets at Y (N hit) and Z (P hit) {at_corners(data)} "
                  f"({min(found):g}..{max(found):g} fC; held to the ceiling: {', '.join(held) or 'none'})"), det


def late_recoveries(data, cell):
    """[(case, run)] of the runs of a cell held by a late recovery (engine.criterion_text)."""
    return [(r, x) for r in cases(data, cell) if not r.get("error")
            for x in r["runs"] if not x.get("fail") and x.get("recovered")]


def late_text(data, cells):
    """'runs held by a late recovery: cell n (nodes; q..q fC); ...' or '...: none'."""
    parts = []
    for c in cells:
        lr = late_recoveries(data, c)
        if lr:
            qs = [x["q"] for _, x in lr]
            nodes = sorted({r["node"] + " " + r["corner"] for r, _ in lr})
            parts.append(f"{c} {len(lr)} ({', '.join(nodes)}; {min(qs):g}..{max(qs):g} fC)")
    return "runs held by a late recovery: " + ("; ".join(parts) if parts else "none")


def hold_verdict(data, cells, name="hold"):
    """(ok, verdict, details) of 'every case of these cells holds to the ceiling': the run's
    ceiling at least seu.ceiling (tech/spec.tsv), and every case held up to it."""
    det, bad, n = [], [], 0
    ceil = data["meta"]["ceiling"]
    if ceil < E.CEILING:
        bad.append(f"the run's ceiling {ceil:g} fC lies below tech/spec.tsv seu.ceiling {E.CEILING:g} fC")
    for cell in cells:
        p = present(data, cell)
        if p:
            det += p
            bad.append(p[0])
            continue
        for r in cases(data, cell):
            n += 1
            if r.get("error"):
                bad.append(f"{fmt_case(r)}: {r['error']}")
            elif not r["holds"]:
                lo, hi = r["upset"]
                why = f"upset {hi:g} fC (held at {lo:g}; {r['wrong']})" if hi is not None else \
                      f"only simulated to {r['max_q']:g} fC"
                bad.append(f"{fmt_case(r)}: {why}")
        info = data["duts"][cell]
        for node in data["meta"].get("nodes_of", {}).get(cell) or info.get("struck", info["nodes"]):
            if not [r for r in cases(data, cell) if r["node"] == node]:
                bad.append(f"{cell} node {node}: never struck")
    det += [f"EXCEPTION {b}" for b in bad]
    if bad:
        return False, (f"seu {name}: FAIL: {', '.join(f'{c} ({srcname(data, c)})' for c in cells)}: "
                       f"{len(bad)} exception(s), first: {bad[0]}"), det
    return True, (f"seu {name}: PASS: {', '.join(f'{c} ({srcname(data, c)})' for c in cells)} hold in all {n} "
                  f"cases up to {ceil:g} fC ({E.criterion_short()}; {late_text(data, cells)})"), det


def a_hold(data, cells=None):
    return hold_verdict(data, cells or HOLD)


def a_clock(data, cells=None):
    """The flip-flops' clock-net test: the real cells hold, the one-chain copies flip."""
    cells = cells or CLOCKED
    ok, verdict, det = hold_verdict(data, [c + CLOCK_SUFFIX for c in cells], "clock (two chains hold)")
    miss, qs = [], []
    for c in cells:
        one = c + ONECHAIN_SUFFIX
        p = present(data, one)
        if p:
            miss.append(p[0])
            det += p
            continue
        for cn in data["meta"]["corners"]:
            for sh in data["meta"]["shapes"]:
                q, r = lowest_upset([r for r in cases(data, one) if r["corner"] == cn and r["shape"] == sh])
                if q is None:
                    miss.append(f"{one} {cn} {sh}")
                    det.append(f"{one} {cn} {sh}: held at every clock net up to {data['meta']['ceiling']:g} fC")
                else:
                    qs.append(q)
                    det.append(f"{one} {cn} {sh}: flips at {q:g} fC ({fmt_case(r)}, {r['wrong']})")
    if not ok:
        return False, verdict, det
    if miss:
        return False, f"seu clock: FAIL: planted one-chain fault not caught: {', '.join(miss)}", det
    return True, (f"seu clock: PASS: {', '.join(f'{c} ({srcname(data, c + CLOCK_SUFFIX)})' for c in cells)} hold "
                  f"under strikes on their clock nets up to {data['meta']['ceiling']:g} fC; the one-chain copies "
                  f"flip {at_corners(data)} with every pulse ({min(qs):g}..{max(qs):g} fC)"), det


def a_fault1(data):
    f1 = data.get("fault1")
    if not f1:
        return False, "seu fault1: FAIL: the run did not build planted fault 1", []
    det = [f"structure: {f1['text']}"]
    if not f1["ok"]:
        return False, f"seu fault1: FAIL: {f1['text']}", det
    p = present(data, F1)
    if p:
        return False, f"seu fault1: FAIL: {p[0]}", det + p
    ok, verdict, d2 = hold_verdict(data, [F1], "hold on the reverted copy")
    det += d2
    ups = [r for r in cases(data, F1) if not r.get("error") and r["upset"][1] is not None]
    if ok or not ups:
        return False, f"seu fault1: FAIL: the reverted copy shows no finite upset charge ({verdict})", det
    q, r = lowest_upset(ups)
    nodes = sorted({x["node"] for x in ups})
    src = data["duts"][F1]["source"]
    return True, (f"seu fault1: PASS: the reverted copy of hvseila_imp ({src}) upsets: lowest {q:g} fC "
                  f"({fmt_case(r)}), upsets at {', '.join(nodes)} in {len(ups)} case(s); structure: {f1['text']}"), det


def a_fault2(data):
    f2 = data.get("fault2")
    if not f2:
        return False, "seu fault2: FAIL: the run did not build planted fault 2", []
    if f2.get("missing"):
        return False, f"seu fault2: FAIL: {f2['missing'][0]}", list(f2["missing"])
    det = present(data, F2_ONE) + present(data, F2_REAL)
    if det:
        return False, f"seu fault2: FAIL: {det[0]}", det
    holds = [st for st in data["duts"][F2_ONE]["states"] if st["hold"]]
    held, qs, flipped = [], [], set()
    for cn in data["meta"]["corners"]:
        for sh in data["meta"]["shapes"]:
            caught = []
            for st in holds:
                sel = [r for r in cases(data, F2_ONE) if r["corner"] == cn and r["shape"] == sh and r["state"] == st["name"]]
                q, r = lowest_upset(sel)
                if q is None:
                    det.append(f"one chain {cn} {sh} {st['name']}: held up to {data['meta']['ceiling']:g} fC")
                else:
                    caught.append(q)
                    det.append(f"one chain {cn} {sh} {st['name']}: flips at {q:g} fC ({fmt_case(r)}, {r['wrong']})")
            if caught:
                qs += caught
                flipped.add(cn)
            else:
                held.append(f"{cn} {sh}")
    miss = [cn for cn in data["meta"]["corners"] if cn not in flipped]
    ok, verdict, d2 = hold_verdict(data, [F2_REAL], "real two-chain latch")
    det += d2
    extra = set(f2.get("extra_q", []))
    untried = []
    for r in cases(data, F2_REAL):
        tested = {x["q"] for x in r["runs"]}
        if not extra <= tested:
            untried.append(f"{fmt_case(r)}: not run at the copy's upset charges {sorted(extra - tested)}")
    det += [f"EXCEPTION {u}" for u in untried]
    if miss:
        return False, (f"seu fault2: FAIL: the one-chain copy held in every holding state with every pulse "
                       f"at {', '.join(miss)}"), det
    if not ok:
        return False, f"seu fault2: FAIL: the real two-chain latch does not hold: {verdict.split(': ', 2)[-1]}", det
    if untried:
        return False, (f"seu fault2: FAIL: the real two-chain latch was not run at every charge that flipped the copy: "
                       f"{len(untried)} case(s), first: {untried[0]}"), det
    n_st = sum(1 for d in det if d.startswith("one chain") and "flips" in d)
    n_all = len(holds) * len(data["meta"]["corners"]) * len(data["meta"]["shapes"])
    return True, (f"seu fault2: PASS: the one-chain copy ({srcname(data, F2_ONE)}) flips {at_corners(data)} "
                  f"({n_st} of {n_all} holding state/corner/pulse combinations, {min(qs):g}..{max(qs):g} fC "
                  f"on CKA/CKAN{'; held with every state at: ' + ', '.join(held) if held else ''}); the two-chain "
                  f"latch holds under the same pulses up to {data['meta']['ceiling']:g} fC and at those charges"), det


ASSERTIONS = {"baseline": a_baseline, "ref": a_ref, "hold": a_hold, "fault1": a_fault1, "fault2": a_fault2,
              "clock": a_clock}
TAKES_CELLS = ("hold", "clock")


def load(path):
    if not os.path.exists(path):
        raise kit.CheckError(f"results missing: {path} (run bench/seu/seu.py first)")
    try:
        return json.load(open(path))
    except ValueError as e:
        raise kit.CheckError(f"{path}: not a results file ({e})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("name", choices=sorted(ASSERTIONS))
    ap.add_argument("--results", default=os.path.join(kit.ROOT, "build", "seu", "check", "results.json"))
    ap.add_argument("--verdict")
    ap.add_argument("--cells", help=f"for {' and '.join(TAKES_CELLS)}: these cells instead of the default set")
    a = ap.parse_args()
    if a.cells and a.name not in TAKES_CELLS:
        kit.die(f"check.py {a.name}: --cells is for {', '.join(TAKES_CELLS)} only")
    try:
        data = load(a.results)
        if a.cells:
            ok, verdict, det = ASSERTIONS[a.name](data, a.cells.split(","))
        else:
            ok, verdict, det = ASSERTIONS[a.name](data)
    except (kit.CheckError, KeyError) as e:
        kit.die(f"{e}")
    for d in det:
        print(d)
    print(verdict)
    if a.verdict:
        tmp = a.verdict + ".tmp"
        with open(tmp, "w") as f:
            f.write(verdict + "\n")
        os.replace(tmp, a.verdict)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
