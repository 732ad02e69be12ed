#!/usr/bin/env python3
"""SEU proof of the storage cells: the one strike engine's command line.

    seu.py [--plan full|check] [--out DIR] [--jobs N] [--corners tt,ss|ss] [--shapes eq1,dexp]
           [--cells a,b] [--nodes n1,n2] [--states d0c1,..] [--hits sensitive|all]
           [--latch-states hold|all] [--clocks|--clocks-only] [--grid 20,50,..] [--ceiling Q]
           [--source auto|pex|schematic] [--no-faults] [--reuse] [--brief]

Every storage cell (a cell folder with a `nodes` list: the listed cells of cells/cells.list
and the cell folders not listed yet) is struck at every storage node, in the four
(DATA, CLK) states its Verilog model defines (bench/seu/dut.py), with each drain type on the
node (N: charge removed to VSS, P: charge added from VDD), with both pulse shapes
(bench/seu/pulses.py), at the corners (default: tt and ss in the full plan, ss in the check
plan; values from tech/corners.tsv; ff is struck by neither, and tech/not-met.tsv lists it).
Netlist (--source auto): a listed cell has a layout and runs on its Magic extraction
build/pex/<cell>.spice (R and C; must exist: make pex); a cell not listed yet runs on its
hand-written schematic, and every output says 'schematic'. Per case: the charge grid, then
bisection of
  Qcrit  = the smallest charge at which the struck node crosses VDD/2,
  upset  = the smallest charge whose run is an upset by the criterion of
           engine.criterion_text() (the output wrong at the second look, or a storage node or
           the output not right, settled and decided at the first looks and still not at the
           late looks; a run back by the late looks is a late recovery and holds; looks and
           limits from tech/spec.tsv), and
  early  = the smallest charge whose run is not clean at the first looks (the stricter
           reading, without the late looks; reports print it beside the upset charge).
A case "holds" when no charge of the grid up to the ceiling (tech/spec.tsv seu.ceiling)
upsets it.

Clock-net test (--clocks; in both plans): every flip-flop is also struck on its internal
clock nets (the inverter chains from CLK, dut.clock_nets) as the DUT <cell>_clock, with D
flipped to !DATA after the last clock edge (the CLOCK timeline, dut.py), so a clock glitch
that opens a holding latch shows; and the planted fault 3 (faults.py): <cell>_1chain, the
flip-flop with both halves on chain A, which such a strike must upset.

Plans (engine.FULL / engine.CHECK settings):
  full   every storage cell, every drain type on every node (also the hit that pushes a
         node toward its own rail), every state, plus the planted faults and the clock-net
         test; grid 5 .. 1000 fC, both figures bisected to 1 fC or 2 %; `make seu`
  check  what the assertions of bench/seu/check.py need (`make check`): hvdff_tg (every
         node), hvseila_ref (its vulnerable nodes Y, Z), hvseila_imp, hvpplat, hvdff_rh1,
         hvdff_rh2 (every node), the clock-net test of hvdff_rh1/rh2 with planted fault 3,
         planted faults 1 and 2, at ss only (CHECK_CORNERS), both pulses; a subset of the full
         matrix: only the hit that pushes a node away from its value (N on a node at 1, P
         on a node at 0), latches only in their holding states, grid 30, 100, 300, 1000 fC,
         upset charge and early figure bisected to 10 %, no Qcrit bisection, coarser step
         control (engine.CHECK).
Writes DIR/results.json (and runs.tsv, cases.tsv), never into the source tree. A cell the
plan needs that cannot be loaded is recorded as missing (the assertions fail on it).
"""
import argparse
import json
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check  # noqa: E402
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
import faults as F  # noqa: E402
import pulses  # noqa: E402
from common import kit  # noqa: E402

# The corners of each plan. The check plan strikes at ss alone, for the CI's time on 2 cores
# (README, CI time: over its limit on the slower machines of the kind even so); every assertion of check.py passed on the ss half
# of a tt+ss check run alone. tt is left to the full plan (make seu), and tech/not-met.tsv says
# what that leaves unproven: 15 of the 52 cases of the full plan with a finite upset figure at
# both corners are lower at tt (reports/seu.md).
FULL_CORNERS = ("tt", "ss")
CHECK_CORNERS = ("ss",)
# the check plan: cell -> struck nodes (None = every storage node)
CHECK_CELLS = {"hvdff_tg": None, "hvseila_ref": ["Y", "Z"], "hvseila_imp": None,
               "hvpplat": None, "hvdff_rh1": None, "hvdff_rh2": None}


def load_duts(cells, source, missing):
    out = []
    for c in cells:
        try:
            out.append(D.cell_dut(c, source))
        except kit.CheckError as e:
            missing[c] = str(e)
    return out


def clock_duts(cells, source, faults, work, missing):
    """The clock-net test DUTs of these flip-flops and (faults) their one-chain copies."""
    out = []
    for c in cells:
        try:
            d = D.cell_dut(c, source, clocks=True)
        except kit.CheckError as e:
            missing[c + D.CLOCK_SUFFIX] = str(e)
            continue
        out.append(d)
        print(f"seu: {d.name}: clock nets {', '.join(d.strike)} struck, D flipped after the last edge", flush=True)
        if faults and set(F.ONECHAIN) <= set(d.strike):
            try:
                out.append(F.onechain_dut(c, source, os.path.join(work, "fault3", c)))
            except kit.CheckError as e:
                missing[c + D.ONECHAIN_SUFFIX] = str(e)
    return out


def cpu_seconds():
    """CPU time of this process and its finished children (the ngspice sessions)."""
    import resource
    me, ch = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def tsv_write(path, header, rows):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\t".join(header) + "\n")
        for r in rows:
            f.write("\t".join("-" if v is None else (f"{v:.6g}" if isinstance(v, float) else str(v)) for v in r) + "\n")
    os.replace(tmp, path)


def write_results(out, data):
    tmp = os.path.join(out, "results.json.tmp")
    with open(tmp, "w") as f:
        json.dump(data, f, indent=1)
    os.replace(tmp, os.path.join(out, "results.json"))
    rows, crow = [], []
    for r in data["results"]:
        key = [r["dut"], r["corner"], r["shape"], r["state"], r["node"], r["hit"], r["site"],
               "yes" if r["sensitive"] else "no"]
        for x in r["runs"]:
            if x.get("fail"):
                rows.append(key + [x["q"], "SIMFAIL", "", "", "", "", "", ""])
                continue
            verdict = "UPSET" if x["upset"] else ("late-recovery" if x.get("recovered") else "hold")
            rows.append(key + [x["q"], "cross" if x["cross"] else "-", verdict,
                               "+".join(x["wrong"]) or "-", x.get("early_nodes") or "-", x["smin"], x["smax"], x["qdel"]])
        if r.get("error"):
            crow.append(key + ["ERROR", "", "", "", "", "", "", "", r["error"]])
        else:
            crow.append(key + [r["qcrit"][0], r["qcrit"][1], r["upset"][0], r["upset"][1], r["early"][0],
                               r["early"][1], "holds" if r["holds"] else "UPSET",
                               " ".join(f"{q:g}" for q in r["recovered"]) or "-", r["wrong"] or "-"])
    tsv_write(os.path.join(out, "runs.tsv"), ["dut", "corner", "shape", "state", "node", "hit", "site",
              "sensitive", "q_fC", "crossing", "verdict", "wrong", "not_clean_first_looks", "site_min_V",
              "site_max_V", "qdel_fC"], rows)
    tsv_write(os.path.join(out, "cases.tsv"), ["dut", "corner", "shape", "state", "node", "hit", "site",
              "sensitive", "qcrit_lo", "qcrit_hi", "upset_lo", "upset_hi", "early_lo", "early_hi", "verdict",
              "late_recoveries_fC", "wrong"], crow)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--plan", choices=("full", "check"), default="full")
    ap.add_argument("--out")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--corners", help="comma list (default: tt,ss in the full plan, ss in the check plan)")
    ap.add_argument("--shapes", default=",".join(pulses.SHAPES))
    ap.add_argument("--cells", help="restrict to these cells (comma list; no planted faults)")
    ap.add_argument("--nodes", help="restrict to these struck nodes (comma list)")
    ap.add_argument("--states", help="restrict to these states (comma list of d0c1, d1c1, d1c0, d0c0)")
    ap.add_argument("--hits", choices=("sensitive", "all"),
                    help="only the hit that pushes a node away from its value, or every drain type "
                         "(default: all in the full plan, sensitive in the check plan)")
    ap.add_argument("--latch-states", choices=("hold", "all"),
                    help="latches: holding states only, or all four (default: all / hold by plan)")
    ck = ap.add_mutually_exclusive_group()
    ck.add_argument("--clocks", action="store_true", help="with --cells: add the clock-net test of the flip-flops")
    ck.add_argument("--clocks-only", action="store_true", help="with --cells: only the clock-net test")
    ap.add_argument("--grid", help="charge grid in fC (comma list; default by plan)")
    ap.add_argument("--ceiling", type=float, help="sweep ceiling in fC (default 1000)")
    ap.add_argument("--source", choices=("auto", "pex", "schematic"), default="auto")
    ap.add_argument("--no-faults", action="store_true")
    ap.add_argument("--reuse", action="store_true",
                    help="answer runs already simulated from build/seu/reuse (keyed by deck, netlists, "
                         "kit and run; engine.REUSE); never in make check")
    ap.add_argument("--brief", action="store_true", help="progress every 10 %% of the cases, not every case")
    a = ap.parse_args()
    E.BRIEF = a.brief
    E.REUSE = common.build("seu", "reuse") if a.reuse else None
    t0 = time.time()
    out = os.path.abspath(a.out or common.build("seu", a.plan))
    try:
        corners = [common.corner(c)["name"] for c in (a.corners.split(",") if a.corners else
                                                         FULL_CORNERS if a.plan == "full" else CHECK_CORNERS)]
        shapes = a.shapes.split(",")
        for s in shapes:
            pulses.control_values(s)
        if a.jobs < 1:
            raise kit.CheckError("--jobs must be at least 1")
        if a.plan == "full":
            cells = D.storage_cells()
            cells += [c for c in CHECK_CELLS if c not in cells]
            nodes_of = {}
            st = E.FULL
            clocked = None            # every flip-flop
        else:
            cells = list(CHECK_CELLS)
            nodes_of = {c: n for c, n in CHECK_CELLS.items() if n}
            st = E.CHECK
            clocked = check.CLOCKED     # the full plan: every flip-flop
        sensitive = (a.hits or ("all" if a.plan == "full" else "sensitive")) == "sensitive"
        latch_hold = (a.latch_states or ("all" if a.plan == "full" else "hold")) == "hold"
        if a.grid or a.ceiling:
            ceil = a.ceiling or st.ceiling
            grid = tuple(float(x) for x in a.grid.split(",")) if a.grid else st.grid
            st = E.dataclasses.replace(st, grid=tuple(sorted({q for q in grid if q < ceil} | {ceil})), ceiling=ceil)
        faults = not a.no_faults and not a.cells
        clocks, storage = True, True
        if a.cells:
            cells = a.cells.split(",")
            for c in cells:
                D.entry_of(c)
            clocks, storage = a.clocks or a.clocks_only, not a.clocks_only
            clocked = None
            nodes_of = {}
        if a.nodes:
            for c in cells:
                nodes_of[c] = a.nodes.split(",")
        os.makedirs(out, exist_ok=True)
        for f in ("results.json", "runs.tsv", "cases.tsv"):
            if os.path.exists(os.path.join(out, f)):
                os.remove(os.path.join(out, f))
        missing = {}
        duts = load_duts(cells, a.source, missing) if storage else []
        if clocks:
            ffs = [d.name for d in (duts or load_duts(cells, a.source, {})) if d.kind == "ff"]
            duts += clock_duts([c for c in ffs if clocked is None or c in clocked], a.source,
                               faults or (a.cells and not a.no_faults), out, missing)
        sens = {d.name for d in duts} if sensitive else set()
        hold_only = {d.name for d in duts} if latch_hold else set()
        for c, why in missing.items():
            print(f"seu: {c}: MISSING: {why}", flush=True)
        for d in duts:
            print(f"seu: {d.name}: {d.kind} on its {'extracted' if d.source == 'pex' else d.source} netlist "
                  f"{os.path.relpath(d.includes[0], kit.ROOT)}, model {os.path.relpath(d.info['model'], kit.ROOT)}",
                  flush=True)
        f1 = f2 = None
        second = []
        if faults:
            ok, text = F.fault1_structure(os.path.join(out, "fault1"))
            f1 = dict(ok=ok, text=text)
            print(f"seu: fault 1: {text}", flush=True)
            try:
                d1 = F.fault1_dut(a.source, os.path.join(out, "fault1"))
                duts.append(d1)
                sens.add(d1.name)
                hold_only.add(d1.name)
                if a.plan == "check":
                    nodes_of[d1.name] = list(F.VULNERABLE)
            except kit.CheckError as e:
                missing[F.FAULT1] = str(e)
                print(f"seu: fault 1: MISSING: {e}", flush=True)
            try:
                real, one = F.fault2_duts(a.source, os.path.join(out, "fault2"))
                duts.append(one)
                second = [real]
                sens |= {one.name, real.name}
                hold_only |= {one.name, real.name}
                f2 = dict(missing=[])
            except kit.CheckError as e:
                f2 = dict(missing=[str(e)])
                print(f"seu: fault 2: MISSING: {e}", flush=True)
        if a.states:
            want = a.states.split(",")
            bad = [x for x in want if x not in ("d0c1", "d1c1", "d1c0", "d0c0")]
            if bad:
                raise kit.CheckError(f"unknown state(s) {', '.join(bad)} (d0c1, d1c1, d1c0, d0c0)")
            for d in duts + second:
                d.states = [x for x in d.states if x["name"] in want]
        work = os.path.join(out, "runs")
        results, errors, golden = E.run_matrix(duts, corners, shapes, work, a.jobs, st, sens, nodes_of,
                                               hold_only=hold_only) if duts else ([], [], {})
        if second:
            # the real two-chain cell: every grid charge and every charge that flipped the copy
            qs = sorted({r["upset"][1] for r in results if r["dut"] == F.FAULT2_ONE and not r.get("error")
                         and r["upset"][1] is not None})
            f2["extra_q"] = qs
            r2, e2, g2 = E.run_matrix(second, corners, shapes, work, a.jobs, st, sens, nodes_of,
                                      extra_q={second[0].name: qs}, label="seu fault2 two-chain",
                                      hold_only=hold_only)
            results += r2
            errors += e2
            golden.update(g2)
        duts += second
        meta = dict(plan=a.plan, source=a.source, corners=corners, shapes=shapes, jobs=a.jobs,
                    grid=list(st.grid), ceiling=st.ceiling, abs_tol=st.abs_tol, rel_tol=st.rel_tol,
                    tmax=E.TMAX, step=st.step_text, nbreaks=len(st.breaks), win_len=E.WIN_LEN, qcrit=st.qcrit,
                    wall_s=round(time.time() - t0, 1), cpu_s=round(cpu_seconds(), 1),
                    load=" ".join(f"{x:.1f}" for x in os.getloadavg()),
                    command=" ".join(["python3", "bench/seu/seu.py"] + sys.argv[1:]).replace(kit.ROOT + os.sep, ""),
                    cpus=len(os.sched_getaffinity(0)), sensitive_only=sorted(sens), hold_only=sorted(hold_only),
                    nodes_of=nodes_of)
        duts_info = {d.name: dict(kind=d.kind, out=d.out, states=d.states, source=d.source,
                                  netlist=os.path.relpath(d.info.get("netlist", d.includes[0]), kit.ROOT),
                                  model=os.path.relpath(d.info.get("model", ""), kit.ROOT),
                                  sites={n: {t: list(s) for t, s in v.items()} for n, v in d.info.get("sites", {}).items()},
                                  nodes=list(d.store), struck=list(d.strike)) for d in duts}
        write_results(out, dict(meta=meta, missing=missing, duts=duts_info, golden=golden, results=results,
                                errors=errors, fault1=f1, fault2=f2))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    for e in errors:
        print(f"seu: BENCH-ERROR {e}", flush=True)
    print(f"seu: wrote {os.path.relpath(out, kit.ROOT)}/results.json: {len(results)} cases, "
          f"{sum(len(r['runs']) for r in results)} transients, {len(errors)} errors, "
          f"{len(missing)} missing, {time.time() - t0:.0f} s wall on {a.jobs} process(es)", flush=True)
    sys.exit(0)


if __name__ == "__main__":
    main()
