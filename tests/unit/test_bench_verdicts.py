#!/usr/bin/env python3
"""The verdicts and the least, greatest and slowest choices of the benches (bench/func.py,
bench/figures.py, bench/slice_sim.py), the block's sign-off (flow/signoff.py, flow/check_cells.py,
flow/damage.py) and the library's STA check (checks/sta.py), on made-up voltages, capacitances,
slacks and logs: each limit one step past on each side (must fail) and one step inside (must
pass), read from tech/spec.tsv; each reduction on unequal inputs in both orders; each check of
several outputs, steps, corners or rows with one item failing while the rest pass; each term
of a verdict alone. No ngspice, no OpenROAD, no KLayout DRC or LVS (case wire draws its boxes
in memory with klayout.db).

    python3 tests/unit/test_bench_verdicts.py [CASE ...]

Cases (all by default):
  levels    func.level_ok at every corner's VDD, one step 1 mV (the verdict prints volts to
            3 decimals): a 1 at (1 - func.rail) x VDD - 1 mV fails, + 1 mV passes; a 0 at
            func.rail x VDD + 1 mV fails, - 1 mV passes; a Z 1 mV beyond func.z_band x VDD
            from VDD/2 fails on each side, 1 mV inside passes on each side
  walk      func.check_walk over two outputs and four steps (1, 0 and Z): all at their rails
            pass, all 1 mV inside their levels pass; one output at one step 1 mV past its level
            while the rest are inside (every output at every step in turn) fails alone with
            that step and output named; an X of
            the model after a known value fails, before it passes; a missing measurement fails;
            a model that never gives a known value fails
  corners   func.corner_verdict: every corner passing passes; each corner failing in turn
            while the others pass fails
  tie       func.tie_fails, step 0.1 mV (the figure prints volts to 4 decimals): HI 0.1 mV
            beyond func.tie x VDD below VDD fails and 0.1 mV inside passes; LO the same above 0 V
  decap     func.decap_fails, step 0.01 fF (the figure prints fF to 2 decimals): 0.01 fF below
            func.decap x the schematic's capacitance fails, 0.01 fF above passes
  alone     func.alone_fails (a fill or tap cell extracted alone): a netlist with capacitors and
            resistors only passes; one device line of each kind (X, M, D, Q) alone fails
  in_state  figures.in_state (a leakage operating point in the model state): two outputs, a 1
            and a 0, each 1 mV past func.rail x VDD from its rail fails while the other is at its
            rail, 1 mV inside passes; x and z take any voltage
  cin       figures.worst_cin: the largest sample of each pin, the largest first, in the middle
            and last
  slowest   slice_sim.slowest: the slowest output change of three, in every order
  shift     slice_sim.shift_fails: a run at its levels with every crossing passes and returns
            the crossings; a run at its levels with one crossing missing fails; a run with one
            output 1 mV past its level and every crossing fails
  timing    signoff.late_corners, step 0.0001 ns (the slack is read with 4 digits): at each
            corner in turn, the worst setup slack, then the worst hold slack, 0.0001 ns below
            block.slack_ns is late while the other corners and the other slack are 1 step
            inside; at the limit and 1 step above it is met
  block     signoff.signoff_failed: clean passes; each of its terms (DRC violations, an LVS
            mismatch, a cell fault, a late corner) alone fails
  sta_read  signoff.read_sta: the worst setup slack is the -max report's and the worst hold
            slack the -min report's, with the two lines in both orders; the total power the
            Total row's last column; a missing line gives None
  sta_log   checks/sta.py judge_log: a clean log passes; each term alone fails: a warning line,
            an error line, exit code 1, no STA-DONE, one library cell more and one fewer, one
            instance more and one fewer, one path report fewer than asked (two without the
            three-state path, three with it), a max slew and a max capacitance violator, a
            total power of 0 W (1 pW passes: a step far below any cell's power), no power
  size      check_cells.size_differs: a LEF SIZE one 0.001 um grid step wider, narrower, taller
            or shorter than the GDS boundary differs; equal, or off by round-off only, does not
  taps      check_cells.tap_runs, step one DEF unit: the run from a row's start to its first
            tap and from its last tap to the row's end at half of tap_spacing_um (tech/row.cfg)
            and one unit inside pass, one unit past fails; a run between taps at the spacing
            and one unit inside passes, one unit past fails; three taps given in every order,
            one run failing while the others pass
  tap_rows  check_cells.check_placed on a made-up LEF, DEF and cell list (written to a temporary
            folder; not cells): three rows with every run at its limit pass; each row in turn with
            the run between its taps one unit past the spacing fails alone, naming that row
  wire      damage.is_wire: a Metal2 box block.wire_um long passes, one database unit shorter
            fails, lying along x and along y
Exit 0 if all pass, 1 otherwise.
"""
import itertools
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import kit  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
from named import expect, orders  # noqa: E402

MV = 0.001          # V, one step of an output level (printed to 1 mV)
SLACK = 0.0001      # ns, one step of a slack (read with 4 digits)




def vdds():
    return sorted({c["vdd"] for c in kit.read_corners()})


# ------------------------------------------------------------------ bench/func.py
def case_levels():
    import func
    rail, band = kit.spec("func.rail"), kit.spec("func.z_band")
    for vdd in vdds():
        hi, lo, mid, z = (1 - rail) * vdd, rail * vdd, vdd / 2, band * vdd
        for e, v, want in (("1", hi + MV, True), ("1", hi - MV, False), ("1", vdd, True),
                           ("0", lo - MV, True), ("0", lo + MV, False), ("0", 0.0, True),
                           ("z", mid + z - MV, True), ("z", mid + z + MV, False),
                           ("z", mid - z + MV, True), ("z", mid - z - MV, False), ("z", mid, True)):
            got = func.level_ok(e, v, vdd)
            expect(got == want, f"func.level_ok({e}, {v:.4f} V) at VDD {vdd} V: {got} (want {want})")


def walk_case(vdd):
    """Outputs Y, W; four steps; the model's values and the voltages at their rails."""
    outs = ["Y", "W"]
    vecs = [{"A": k % 2} for k in range(4)]
    exp = [{"Y": "1", "W": "z"}, {"Y": "0", "W": "1"}, {"Y": "1", "W": "0"}, {"Y": "0", "W": "z"}]
    at = {"1": vdd, "0": 0.0, "z": vdd / 2}
    meas = {f"s{k}_{i}": at[exp[k][o]] for k in range(4) for i, o in enumerate(outs)}
    return outs, vecs, exp, meas


def past(e, vdd):
    """A voltage one step past the level of model value e."""
    rail, band = kit.spec("func.rail"), kit.spec("func.z_band")
    return {"1": (1 - rail) * vdd - MV, "0": rail * vdd + MV, "z": vdd / 2 + band * vdd + MV}[e]


def inside(e, vdd):
    """A voltage one step inside the level of model value e."""
    rail, band = kit.spec("func.rail"), kit.spec("func.z_band")
    return {"1": (1 - rail) * vdd + MV, "0": rail * vdd - MV, "z": vdd / 2 - band * vdd + MV}[e]


def case_walk():
    import func
    vdd = vdds()[-1]
    outs, vecs, exp, meas = walk_case(vdd)
    got = func.check_walk(outs, vecs, exp, meas, vdd)
    expect(got == [], f"check_walk at the rails: {got}")
    edge = dict(meas)
    for k in range(4):
        for i, o in enumerate(outs):
            edge[f"s{k}_{i}"] = inside(exp[k][o], vdd)
    got = func.check_walk(outs, vecs, exp, edge, vdd)
    expect(got == [], f"check_walk with every output 1 mV inside its level: {got}")
    for k in range(4):
        for i, o in enumerate(outs):
            bad = dict(edge)
            bad[f"s{k}_{i}"] = past(exp[k][o], vdd)
            got = func.check_walk(outs, vecs, exp, bad, vdd)
            expect(len(got) == 1 and got[0].startswith(f"step {k} ") and f" {o}: model {exp[k][o]}," in got[0],
                   f"check_walk, step {k} output {o} ({exp[k][o]}) 1 mV past, the rest inside: {got}")
    x = [dict(e) for e in exp]
    x[0]["Y"] = "x"
    got = func.check_walk(outs, vecs, x, meas, vdd)
    expect(got == [], f"check_walk: an X before the first known value passes: {got}")
    x[2]["Y"] = "x"
    got = func.check_walk(outs, vecs, x, meas, vdd)
    expect(len(got) == 1 and "X after a known value" in got[0], f"check_walk: an X after a known value fails: {got}")
    gone = {k: v for k, v in meas.items() if k != "s3_1"}
    got = func.check_walk(outs, vecs, exp, gone, vdd)
    expect(len(got) == 1 and "no measurement" in got[0], f"check_walk: a missing measurement fails: {got}")
    xs = [{o: "x" for o in outs} for _ in exp]
    got = func.check_walk(outs, vecs, xs, meas, vdd)
    expect(got == ["the model never gave a known output"], f"check_walk: never a known value fails: {got}")


def case_corners():
    import func
    names = [c["name"] for c in kit.read_corners()]
    expect(len(names) >= 2, f"tech/corners.tsv names {len(names)} corners (want two or more)")
    res = {k: (True, f"sim c {k}: pass (stand-in)") for k in names}
    ok, line = func.corner_verdict("c", names, res)
    expect(ok and line.startswith("sim c: pass: "), f"corner_verdict, every corner passing: {ok}, {line}")
    for bad in names:
        r = dict(res)
        r[bad] = (False, f"sim c {bad}: FAIL: stand-in")
        ok, line = func.corner_verdict("c", names, r)
        expect(not ok and line.startswith("sim c: FAIL: ") and func.verdict_corners(line, names)[bad] == "FAIL",
               f"corner_verdict, {bad} failing and the rest passing: {ok}, {line}")


def case_tie():
    import func
    step = 0.0001
    for vdd in vdds():
        lim = kit.spec("func.tie") * vdd
        for o, rail, sign in (("HI", vdd, -1), ("LO", 0.0, 1)):
            for v, want in ((rail + sign * (lim + step), False), (rail + sign * (lim - step), True), (rail, True)):
                got = func.tie_fails(o, v, rail, vdd)
                expect((got == []) == want, f"tie_fails {o} = {v:.4f} V at VDD {vdd} V: {got} (want {'pass' if want else 'fail'})")


def case_decap():
    import func
    step = 0.01e-15
    cs = 20e-15
    lim = kit.spec("func.decap") * cs
    for c, want in ((lim - step, False), (lim + step, True), (cs, True)):
        got = func.decap_fails(c, cs)
        expect((got == []) == want, f"decap_fails {c * 1e15:.3f} fF of {cs * 1e15:g} fF: {got} (want {'pass' if want else 'fail'})")


def case_alone():
    import func
    head = ".subckt hvfill_1_flat VDD VSS\n"
    got, devs = func.alone_fails(head + "C0 VDD VSS 1f\nR0 VDD a 10\n.ends\n")
    expect(got == [] and devs == [], f"alone_fails, no device (a C and an R): {got}")
    for line in ("X0 a b VSS VSS sg13_hv_nmos w=1u l=0.45u", "M0 a b VSS VSS nmos w=1u l=0.45u",
                 "D0 VSS VDD dantenna", "Q0 a b VSS npn13G2"):
        got, devs = func.alone_fails(head + "C0 VDD VSS 1f\n" + line + "\n.ends\n")
        expect(len(got) == 1 and len(devs) == 1 and line.split()[0] in got[0], f"alone_fails, one device {line.split()[0]}: {got}")


# ------------------------------------------------------------------ bench/figures.py
def case_in_state():
    import figures
    rail = kit.spec("func.rail")
    outs = ["Y", "W"]
    e = {"Y": "1", "W": "0"}
    for vdd in vdds():
        band = rail * vdd
        good = [vdd, 0.0]
        expect(figures.in_state(e, good, outs, vdd), f"in_state at the rails, VDD {vdd}")
        expect(figures.in_state(e, [vdd - band + MV, band - MV], outs, vdd), f"in_state 1 mV inside, VDD {vdd}")
        for i, v in ((0, vdd - band - MV), (1, band + MV)):
            vo = list(good)
            vo[i] = v
            got = figures.in_state(e, vo, outs, vdd)
            expect(not got, f"in_state, {outs[i]} ({e[outs[i]]}) at {v:.4f} V, 1 mV past, the other at its rail: {got}")
        expect(figures.in_state({"Y": "x", "W": "z"}, [vdd / 2, 0.3 * vdd], outs, vdd), "in_state: x and z any voltage")


def case_cin():
    import figures
    for samples in ([23.1e-15, 2.7e-15, 2.8e-15], [2.7e-15, 23.1e-15, 2.8e-15], [2.7e-15, 2.8e-15, 23.1e-15]):
        got = figures.worst_cin({"A": samples, "B": [3.0e-15, 1.0e-15]})
        expect(got == {"A": 23.1e-15, "B": 3.0e-15}, f"worst_cin A {samples}, B [3, 1] fF: {got}")
        got = figures.worst_cin({"B": [1.0e-15, 3.0e-15]})
        expect(got == {"B": 3.0e-15}, f"worst_cin B [1, 3] fF: {got}")


# ------------------------------------------------------------------ bench/slice_sim.py
def case_slowest():
    import slice_sim
    slow = [(1.2e-9, "Q0", 4), (1.4e-9, "SO", 7), (0.3e-9, "Q1", 10)]
    for perm in itertools.permutations(slow):
        got = slice_sim.slowest(list(perm))
        expect(got == (1.4e-9, "SO", 7), f"slowest of {[p[1] for p in perm]}: {got}")


def case_shift():
    import func
    import slice_sim
    vdd = vdds()[-1]
    outs = list(slice_sim.OUTPUTS)
    vecs = slice_sim.vectors([1, 0])
    exp = [{"Q0": "x", "Q1": "x", "SO": "x"}, {"Q0": "1", "Q1": "x", "SO": "x"}, {"Q0": "1", "Q1": "x", "SO": "x"},
           {"Q0": "1", "Q1": "x", "SO": "x"}, {"Q0": "0", "Q1": "1", "SO": "1"}, {"Q0": "0", "Q1": "1", "SO": "1"}]
    at = {"1": vdd, "0": 0.0, "x": vdd / 2}
    meas = {f"s{k}_{i}": at[exp[k][o]] for k in range(len(exp)) for i, o in enumerate(outs)}
    _, keys = slice_sim.delay_meas(outs, exp, 10e-9, vdd)
    expect(len(keys) == 1, f"delay_meas: one known output change (Q0 at step 4): {keys}")
    for n, (k, o, s) in enumerate(keys):
        meas[k] = 1.0e-9 + n * 1e-10
    fails, slow = slice_sim.shift_fails(outs, vecs, exp, meas, keys, vdd)
    expect(fails == [] and slow == [(1.0e-9, "Q0", 4)], f"shift_fails, levels and crossings: {fails}, {slow}")
    gone = {k: v for k, v in meas.items() if k != keys[0][0]}
    fails, _ = slice_sim.shift_fails(outs, vecs, exp, gone, keys, vdd)
    expect(len(fails) == 1 and "without a 50 % crossing" in fails[0], f"shift_fails, a crossing missing: {fails}")
    bad = dict(meas)
    bad["s5_2"] = past("1", vdd)
    fails, _ = slice_sim.shift_fails(outs, vecs, exp, bad, keys, vdd)
    expect(len(fails) == 1 and fails[0].startswith("step 5 ") and " SO: " in fails[0],
           f"shift_fails, SO 1 mV past its level at the last step: {fails}")
    expect(func.RAIL_FRAC == kit.spec("func.rail"), "slice_sim reads func.rail through bench/func.py")


# ------------------------------------------------------------------ flow/signoff.py
def case_timing():
    import signoff
    lim = kit.spec("block.slack_ns")
    names = [c["name"] for c in kit.read_corners()]
    ok = {k: dict(wns=lim + SLACK, whs=lim + SLACK, power=1e-4) for k in names}
    got = signoff.late_corners(ok)
    expect(got == [], f"late_corners, every slack 1 step above {lim} ns: {got}")
    at = {k: dict(wns=lim, whs=lim, power=1e-4) for k in names}
    got = signoff.late_corners(at)
    expect(got == [], f"late_corners, every slack at {lim} ns: {got}")
    for bad in names:
        for term in ("wns", "whs"):
            t = {k: dict(v) for k, v in ok.items()}
            t[bad][term] = lim - SLACK
            got = signoff.late_corners(t)
            expect(got == [bad], f"late_corners, {bad} {term} 1 step below {lim} ns, the rest 1 step above: {got}")


def case_block():
    import signoff
    expect(not signoff.signoff_failed({}, True, [], []), "signoff_failed: clean passes")
    expect(not signoff.signoff_failed({}, True), "signoff_failed: a --gds run, clean, passes")
    for what, args in (("a DRC violation", ({"M2.b": 1}, True, [], [])), ("an LVS mismatch", ({}, False, [], [])),
                       ("a cell fault", ({}, True, ["x"], [])), ("a late corner", ({}, True, [], ["ss"]))):
        expect(signoff.signoff_failed(*args), f"signoff_failed: {what} alone fails")


def sta_text(wns, whs, order):
    lines = [f"worst slack max {wns:.4f}", f"worst slack min {whs:.4f}"]
    if order:
        lines.reverse()
    return "\n".join(["OpenROAD", *lines, "Group                  Internal  Switching    Leakage      Total",
                      "Total                  1.00e-04   2.00e-04   3.00e-09   3.00e-04 100.0%", ""])


def case_sta_read():
    import signoff
    for order in (0, 1):
        got = signoff.read_sta(sta_text(-0.1234, 0.5678, order))
        expect(got == dict(wns=-0.1234, whs=0.5678, power=3.0e-4), f"read_sta, setup -0.1234, hold 0.5678 (order {order}): {got}")
        got = signoff.read_sta(sta_text(0.5678, -0.1234, order))
        expect(got == dict(wns=0.5678, whs=-0.1234, power=3.0e-4), f"read_sta, setup 0.5678, hold -0.1234 (order {order}): {got}")
    text = sta_text(0.1, 0.2, 0)
    expect(signoff.read_sta(text.replace("worst slack min", "x")) is None, "read_sta: no hold slack gives None")
    expect(signoff.read_sta(text.replace("Total ", "x ")) is None, "read_sta: no power gives None")


# ------------------------------------------------------------------ checks/sta.py
def sta_log(cells=30, insts=12, slacks=2, power="3.1e-06", extra=(), done=True):
    lines = ["OpenSTA 2.x", f"STA-LIBCELLS {cells}", f"STA-INSTANCES {insts}"]
    lines += [f"   {1.5 - 0.5 * k:.4f}   slack (MET)" for k in range(slacks)]
    lines += list(extra)
    if power is not None:
        lines.append(f"Total                  1.0e-06   2.0e-06   1.0e-10   {power}  100.0%")
    if done:
        lines.append("STA-DONE")
    return "\n".join(lines) + "\n"


def case_sta_log():
    import sta
    n, m = 30, 12
    for through, k in ((None, 2), ("u3/Z", 3)):
        probs, info = sta.judge_log(sta_log(slacks=k), 0, n, m, through)
        expect(probs == [] and "max slack 1.5000 ns, min slack 1.0000 ns" in info,
               f"judge_log, clean, {k} path reports (through {through}): {probs}, {info}")
        probs, _ = sta.judge_log(sta_log(slacks=k - 1), 0, n, m, through)
        expect(len(probs) == 1 and "path reports with a slack" in probs[0],
               f"judge_log, {k - 1} path reports of {k} (through {through}): {probs}")
    probs, _ = sta.judge_log(sta_log(slacks=3), 0, n, m, None)
    expect(probs == [], f"judge_log, 3 path reports of 2: {probs}")
    cases = [("a warning line", dict(extra=["Warning: something"]), 0, "warning/error lines"),
             ("an error line", dict(extra=["Error: something"]), 0, "warning/error lines"),
             ("exit 1", {}, 1, "did not finish"),
             ("no STA-DONE", dict(done=False), 0, "did not finish"),
             ("one library cell more", dict(cells=n + 1), 0, "library has"),
             ("one library cell fewer", dict(cells=n - 1), 0, "library has"),
             ("one instance more", dict(insts=m + 1), 0, "instances"),
             ("one instance fewer", dict(insts=m - 1), 0, "instances"),
             ("a max slew violator", dict(extra=["max slew", "u1/Y 0.2 0.1 -0.1 (VIOLATED)"]), 0, "violators"),
             ("a max capacitance violator", dict(extra=["max capacitance"]), 0, "violators"),
             ("a total power of 0 W", dict(power="0.0"), 0, "total power"),
             ("no power", dict(power=None), 0, "total power")]
    for what, kw, rc, want in cases:
        probs, _ = sta.judge_log(sta_log(**kw), rc, n, m, None)
        expect(len(probs) == 1 and want in probs[0], f"judge_log, {what} alone: {probs}")
    probs, _ = sta.judge_log(sta_log(power="1e-12"), 0, n, m, None)
    expect(probs == [], f"judge_log, a total power of 1 pW: {probs}")


# ------------------------------------------------------------------ flow/check_cells.py
def case_taps():
    import check_cells
    units = 1000
    sp = round(check_cells.tap_spacing() * units)
    half = sp // 2
    w = 960                                   # a tap's width, DEF units
    x0 = 0
    # start and end: a tap at half (at the limit), one unit inside, one unit past
    for d, want in ((0, []), (-1, []), (1, ["row start"])):
        t = [(half + d, half + d + w)]
        x1 = t[0][1] + half
        got = [g[0] for g in check_cells.tap_runs(x0, x1, t, sp)]
        expect(got == want, f"tap_runs, the first tap {half + d} units from the row's start (limit {half}): {got}")
    for d, want in ((0, []), (-1, []), (1, ["row end"])):
        t = [(half, half + w)]
        x1 = t[0][1] + half + d
        got = [g[0] for g in check_cells.tap_runs(x0, x1, t, sp)]
        expect(got == want, f"tap_runs, the row's end {half + d} units after the last tap (limit {half}): {got}")
    # between: three taps, in every order; the run between the second and third at, inside, past
    for d, want in ((0, []), (-1, []), (1, ["between taps"])):
        t = [(half, half + w), (half + w + sp, half + 2 * w + sp), (half + 2 * w + 2 * sp + d, half + 3 * w + 2 * sp + d)]
        x1 = t[-1][1] + half
        for perm in itertools.permutations(t):
            got = check_cells.tap_runs(x0, x1, list(perm), sp)
            names = [g[0] for g in got]
            expect(names == want and all(g[1] == sp + 1 for g in got),
                   f"tap_runs, the second run {sp + d} units (limit {sp}), taps in order {[t.index(p) for p in perm]}: {got}")


def case_size():
    import check_cells
    step = 0.001                              # um, the LEF's and the GDS's grid
    w, h = 4.8, 12.6
    expect(not check_cells.size_differs((w, h), w, h), "size_differs: LEF SIZE equal to the GDS boundary")
    expect(not check_cells.size_differs((w, h), 4.8000000001, 12.5999999999), "size_differs: round-off only")
    for dw, dh in ((step, 0), (-step, 0), (0, step), (0, -step)):
        got = check_cells.size_differs((w + dw, h + dh), w, h)
        expect(got, f"size_differs: LEF SIZE {w + dw:.3f} x {h + dh:.3f} against GDS {w} x {h}: {got}")


LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE tstsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 6.300 ;
END tstsite
""" + "".join(f"""MACRO {name}
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE {width} BY 6.300 ;
  SYMMETRY Y ;
  SITE tstsite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.900 {width} 6.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.400 {width} 0.400 ;
    END
  END VSS
END {name}
""" for name, width in (("hvtst_tap", "0.960"), ("hvtst_a", "1.440"))) + "END LIBRARY\n"


def placed_def(rows, taps):
    """A DEF of len(rows) rows (N, FS, N, ...) of `rows` sites each; taps: {row: [x]} (DEF
    units); one hvtst_a at the start of row 0."""
    out = ["VERSION 5.8 ;", "DESIGN tst ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 100000 100000 ) ;"]
    for r in range(len(rows)):
        out.append(f"ROW ROW_{r} tstsite 0 {r * 6300} {'N' if r % 2 == 0 else 'FS'} DO {rows[r]} BY 1 STEP 480 0 ;")
    comps = [("a0", "hvtst_a", 0, 0, "N")]
    for r, xs in taps.items():
        comps += [(f"t{r}_{k}", "hvtst_tap", x, r * 6300, "N" if r % 2 == 0 else "FS") for k, x in enumerate(xs)]
    out.append(f"COMPONENTS {len(comps)} ;")
    out += [f"- {i} {m} + PLACED ( {x} {y} ) {o} ;" for i, m, x, y, o in comps]
    out += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(out)


def case_tap_rows():
    import check_cells
    spacing = check_cells.tap_spacing()
    sp = round(spacing * 1000)
    half = sp // 2
    w = 960
    # rows of two taps: the run from the start to the first tap half the spacing, between the
    # taps the spacing (both at their limits), to the row's end at most half (the site grid)
    with tempfile.TemporaryDirectory() as d:
        lef = os.path.join(d, "tst.lef")
        cl = os.path.join(d, "cells.list")
        with open(lef, "w") as f:
            f.write(LEF)
        with open(cl, "w") as f:
            f.write("hvtst_tap hvtst_tap tap 1 yes\nhvtst_a hvtst_a logic 1 yes\n")
        sites = (2 * half + 2 * w + sp) // 480
        xs = [half, half + w + sp]
        path = os.path.join(d, "good.def")
        with open(path, "w") as f:
            f.write(placed_def([sites] * 3, {r: list(xs) for r in range(3)}))
        _, faults = check_cells.check_placed(path, lef, cl, spacing)
        expect(faults == [], f"check_placed, three rows of {sites} sites with every run at its limit: {faults}")
        for bad in range(3):
            taps = {r: list(xs) for r in range(3)}
            taps[bad] = [half, half + w + sp + 1]     # the run between the taps one unit past
            path = os.path.join(d, f"bad{bad}.def")
            with open(path, "w") as f:
                f.write(placed_def([sites] * 3, taps))
            _, faults = check_cells.check_placed(path, lef, cl, spacing)
            expect(len(faults) == 1 and f"row at y = {bad * 6300 / 1000} um" in faults[0] and "between taps" in faults[0],
                   f"check_placed, row {bad} with a run one unit past the spacing, the others at their limits: {faults}")


# ------------------------------------------------------------------ flow/damage.py
def case_wire():
    import importlib.util
    import klayout.db as db
    spec = importlib.util.spec_from_file_location("flow_damage", os.path.join(ROOT, "flow", "damage.py"))
    damage = importlib.util.module_from_spec(spec)   # flow/damage.py (checks/damage.py is another module)
    spec.loader.exec_module(damage)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tst")
    m2 = ly.layer(10, 0)
    least = damage.wire_least(ly)
    expect(least == round(kit.spec("block.wire_um") / ly.dbu), f"wire_least: {least} database units")
    for w, h, want in ((least, 200, True), (200, least, True), (least - 1, 200, False), (200, least - 1, False),
                       (least + 1, 200, True), (200, 200, False)):
        top.shapes(m2).clear()
        top.shapes(m2).insert(db.Box(0, 0, w, h))
        s = next(iter(top.shapes(m2).each()))
        got = damage.is_wire(s, least)
        expect(got == want, f"is_wire, a Metal2 box {w} x {h} database units: {got} (want {want})")


if __name__ == "__main__":
    named.run("test_bench_verdicts", named.of(globals()))
