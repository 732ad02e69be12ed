#!/usr/bin/env python3
"""The Liberty against an independent bench: the timing tables, internal energies, hidden
power and pin capacitances of the Liberty files measured again by decks written apart from
the characteriser (no measuring code of bench/char/sim.py, char.py, cellspec.py or
checks/libchar.py is used: of bench/char only liberty.py's reader; bench/func.py and
liberty.py import sim.py themselves), on the extracted netlists build/pex/<cell>.spice, and
compared value by value.

    libindep.py [--corner C ...] [--cell C ...] [--lib FILE ...] [--jobs N] [--out DIR]
                [--from DIR] [--compare-walks]

Cells: every shipped cell of kind logic or storage (cells/cells.list), or --cell. Corners:
every corner of tech/corners.tsv, or --corner; --lib gives a corner's Liberty file (its
corner from its library name; without --corner only those corners run), else
lib/tuffslice_hv_<corner>.lib.

What is judged, at each corner: at tt every table of every timing arc but the constraints
(cell_rise/fall, rise/fall_transition; combinational, rising/falling_edge,
three_state_enable/disable) and every internal-power table at the three TABLE_POINTS
(0.15 ns / 0.012 pF, 2.5 ns / 0.18 pF, 0.02 ns / 0.002 pF); at ss and ff the same tables
at CAP_POINT (0.15 ns / 0.012 pF) alone; at every corner hidden power at HIDDEN_SLEW
(0.15 ns) and every input pin's rise_capacitance, fall_capacitance and capacitance. Not
judged here: the other 33 points of each 6 x 6 table (35 at ss and ff) and the other five
slews of hidden power; setup/hold, min_pulse_width and leakage (checks/libindep_seq.py);
max_capacitance, functions, the derived entries; cells of other kinds (tie, decap, fill,
tap).

The conventions measured (bench/char/README.md, Choices):
  input edge   a linear ramp of slew/0.8 (10-90 % = slew) from rail to rail
  load         a capacitor to ground: the point's load on the output whose arcs the run
               states, OTHER_LOAD (0.012 pF) on every other (hvdcb_x2: one run per output
               at the points whose load is not OTHER_LOAD)
  state        the table, energy, hidden power and capacitance of an edge hold the worst
               (largest) over every state (input vector and model output state) in which it
               gives that output edge (none, for hidden power); pins that move as one
               (bench/func.py variables: X/XN pairs, a latch's CKA/CKAN with CKB/CKBN) move
               together, and each pin of the group gets the group's numbers (energies
               split evenly over the pins)
  the way in   the state before a measured edge is entered as the Liberty's pre-sequence
               enters it: by an edge of NAV_RAMP (50 ps), NAV_STEP (8 ns) before (see
               The bench)
  delay        50 % of the input to the output's last 50 % crossing of the step; Z -> 0/1
               (enable): the output held at the level opposite to its new one by a 10 Ohm
               switch that opens HOLD_OPEN (1 ns) before the edge; 0/1 -> Z (disable):
               10 kOhm to the opposite rail, the delay ends when the output has moved 10 %
               of VDD from its level at the edge (cell_rise = 0 -> Z, cell_fall = 1 -> Z)
  transition   10-90 % of the output swing (disable: of the swing from the level at the
               edge to the pulling rail)
  energy       the event's supply energy: -VDD x the integral of I(VDD) over its window from
               the input edge, less VDD x the static current at the window's end (the mean
               of I(VDD) over its last STATIC_WIN, 1 ns) x the window's length: the event's
               energy, not the current the new state goes on drawing (a latch of hvpplat's
               kind holding 0 draws some 30 uA at tt that relax over microseconds). The
               window: the ramp + WIN_AFTER (4 ns) + WIN_PER_PF (100 ns/pF) x the point's
               load, + WIN_CORNER (3 ns) at ss, for an edge that switches an output; the ramp
               + HIDDEN_AFTER (6 ns) for one that switches none (windows()). Internal energy
               = that less C x VDD^2 per rising output (C its load), split evenly over the
               outputs that switch and over the pins of the edge's group; none for disable
               arcs. Hidden power: the energy of an edge that switches no output (outputs at
               OTHER_LOAD), split over the pins of its group. The JSON keeps the static part
               taken off.
  capacitance  the charge each moving pin's own source delivers over CAP_WIN (10 ns) from
               its edge / VDD (rise: charge into the pin, fall: out of it), at CAP_SLEW, the
               outputs carrying CAP_LOAD alone (a three-state cell gets a run without its
               hold and pull switches); capacitance = the larger of the two.
The timing type of an arc follows from the events: a related pin whose edges of both
directions change the output is combinational, one whose edges change it in one direction
only is rising_edge / falling_edge (a flip-flop's clock, a latch's opening enable edge).

The bench. Per cell, corner and point one ngspice transient walks the inputs from power-up
along the Verilog model's state graph (bench/func.py cover_walk) and measures every
single-variable flip from every reachable (input vector, model state) after every
transition into that state (pair_walk): every state of the other inputs and of the stored
state, and one transition of the history a state leaves on nodes the model does not see (an
internal node of a series stack, a floating output, a weak node). Each measured edge is
entered by a step of the way: the transition into its state is an edge of NAV_RAMP taken
NAV_STEP before it (the steps reaching that transition are the way's too), as the
characteriser's pre-sequence enters it (one vector per 8 ns, 50 ps edges). A floating output
keeps the level that edge left it at: hvcel2_x1 (no keeper) A -> Y cell_rise at tt, 0.15 ns,
0.012 pF is 134.9 ps when the state is entered by an edge of the point's slew and 139.6 ps
by a 50 ps edge (the Liberty: 139.6 ps). Where the way in changes nothing, it costs a second
edge per measurement: the full walk (at CAP_POINT, every flip) of the cells of
HISTORY_FREE is chained instead (each measured edge the next one's transition in, at the
point's slew; chained_walk); --compare-walks measures both walks of every cell without a
three-state output at CAP_POINT and prints the largest difference of any value as a
fraction of its allowed difference: HISTORY_FREE holds the cells below libindep.history_frac
(tech/spec.tsv, 0.2) at every corner (2026-12-18: all of them 0.10 or less; hvcel2_x1 1.15 to 1.73, hvpplat
0.51 to 0.89, whose weak nodes still relax when the next edge comes); a cell with a
three-state output always walks the way (its hold and pull switches close on that step).
The switching walks (the tables at tt's other points: only the flips that change an
output) always walk the way. Besides, each flip from the power-up state (the transient's
operating point: floating and weak nodes at their leakage balance, a history no edge
returns to) is measured by a run of its own (walks_of: one vector NAV_STEP long, then the
flip), wherever the model knows the states before and after it; the characteriser
measures from there where its shortest path from power-up is that one flip (hvseila_imp ff
D -> Y cell_rise: 465.3 ps from power-up, 460.3 to 461.8 ps after every edge into that
state; the Liberty 465.5 ps). A three-state cell runs at
RELTOL_Z and every power-up run at RELTOL_POWER_UP: a floating output's leakage balance is
flat and Newton stops wherever its step falls below reltol.
The waveforms are read from ngspice's binary raw file and measured here (linear
interpolation between the simulator's time points, trapezoidal integrals). A state entered
by several transitions gives a band (worst()): lo, the largest over states of each state's
smallest value, to hi, the largest of all.

Verdict: each Liberty value agrees when it lies within libindep.rel_<unit> of the band or
within libindep.floor_<unit> of it (units ns, pJ, pF; tech/spec.tsv). A Liberty entry at a
compared point that no event measures, and an event that no Liberty entry states, also
disagree. One line per cell, corner and kind (largest deviation and where), every
disagreement named (cell, corner, pin/arc, entry, point, Liberty value, independent worst
and the state of the worst), a closing count. Exit 0 when all agree, 1 on any disagreement,
2 on an error.

--out DIR (default build/check/libindep/meas) receives DIR/<corner>/<cell>.json, every
per-state measurement (tests/views/test_libindep.py judges damaged copies against them);
--from DIR judges stored measurements again without simulating.

Cost: `taskset -c 6,7 python3 checks/libindep.py --jobs 2` (17 cells x 3 corners, 1685
values, 196 ngspice runs), 2026-12-18: 1 min 44 s wall, 205 CPU-seconds (199 user, 6
system); hvdff_rh1 and hvdff_rh2 take about half of it. Walking the way into every state of
every cell takes 273 CPU-seconds (the same 2 disagreements); --compare-walks about 335.
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "bench", "char"))
import kit  # noqa: E402
import func  # noqa: E402
import spice  # noqa: E402
import liberty  # noqa: E402  (its reader only: load, groups, attrs, tables_of, unq, corner_of)

WORK = os.path.join(kit.ROOT, "build", "check", "libindep", "work")
OUT = os.path.join(kit.ROOT, "build", "check", "libindep", "meas")

TABLE_POINTS = [(0.15, 0.012), (2.5, 0.18), (0.02, 0.002)]   # (input slew ns, load pF) at tt
CAP_SLEW, CAP_LOAD = 0.15, 0.012                             # pin capacitance (every corner)
CAP_POINT = (CAP_SLEW, CAP_LOAD)
HIDDEN_SLEW = 0.15                                           # hidden power, outputs at CAP_LOAD
OTHER_LOAD = 0.012                                           # pF on every output not measured
TABLE_CORNER = "tt"
CAP_WIN = 10e-9            # s, charge of a pin's source integrated from its edge
NAV_STEP = 8e-9            # s, a step of the way to a measured state: one vector per NAV_STEP ...
NAV_RAMP = 50e-12          # s, ... with edges of NAV_RAMP (0-100 %), the Liberty's pre-sequence
WIN_AFTER = 4e-9           # s, energy window of an event that switches an output: from the edge,
WIN_PER_PF = 100e-9        # its input ramp + WIN_AFTER + WIN_PER_PF x the point's load (pF)
WIN_CORNER = {"ss": 3e-9}  # + this at the corners named (the Liberty's stated windows)
HIDDEN_AFTER = 6e-9        # s, energy window of an edge that switches no output: its ramp + this
GAP = 0.1e-9               # s, from the end of a measured step's longest window to the next edge
# cells whose full walk (CAP_POINT) is chained (walks_of): --compare-walks moves no value of
# theirs by HISTORY_FRAC (libindep.history_frac) of its allowed difference (libindep.rel_<unit> /
# floor_<unit>) or more
HISTORY_FREE = frozenset(("hvinv_x1", "hvinv_x2", "hvinv_x4", "hvbuf_x2", "hvbuf_x4", "hvnand2_x1",
                          "hvnor2_x1", "hvmux2_x1", "hvdcb_x2", "hvdff_tg", "hvseila_imp", "hvdff_rh1",
                          "hvdff_rh2"))
HISTORY_FRAC = kit.spec("libindep.history_frac")
R_HOLD = 10.0              # Ohm, enable: holds the output at the opposite level ...
HOLD_OPEN = 1e-9           # s, ... until this long before the edge
R_PULL = 10e3              # Ohm, disable: pulls the output to the opposite rail
STATIC_WIN = 1e-9          # s, the static current is the mean over the energy window's last STATIC_WIN
TMAX = 1e-9                # s, largest transient time step (200 ps moved no value by more than 0.35
                           # of its allowed difference, hvpplat's clock-edge hidden energy at ff,
                           # -0.25 fJ, by 0.35 fJ, and cost 10 % more)
TMAX_Z = 20e-12            # s, of a cell with a three-state output: a disable delay ends where an
                           # output drifting slowly (the gate closing along a 3 ns input ramp)
                           # has moved 10 % of VDD, a crossing the time points must resolve
                           # (hvtinv_x1 at 2.5 ns, 0.18 pF: -86.6 ps with 200 ps steps, -82.0 ps
                           # with 20 ps, -82.0 ps at reltol 1e-7 and 5 ps)
RELTOL = 2e-5              # with trtol=1; against a run of every cell and corner at reltol 1e-6 and
                           # 10 ps steps (5 ps with a three-state output), every state entered by the
                           # way (2026-12-18): within 0.46 % on delays and transitions, 0.09 % on
                           # capacitances, 0.42 % on hidden power (0.27 fJ near zero), 1.0 % on
                           # energies but 2.1 % and 1.2 % on hvcel2_x1's at 2.5 ns, 0.18 pF (0.13 and
                           # 0.17 pJ, the 6 to 8 % left of their supply energy after the load's
                           # C x VDD^2)
RELTOL_Z = 1e-6            # of a cell with a three-state output: its operating point (at power-up, Z)
                           # leaves the output at its leakage balance, which is flat: Newton stops
                           # wherever its step falls below reltol (hvtg_x1 ff, Y = Z: 1.907 V at reltol
                           # 1e-4 to 1e-5, 0.733 V at 3e-6, 0.691 V at 1e-6 and at 1e-7), and the walk
                           # carries that level into every Z state it enters before the first enable
RELTOL_POWER_UP = 1e-6     # of a power-up walk (walks_of), for RELTOL_Z's reason: it measures from
                           # the operating point itself
RAIL_FRAC = func.RAIL_FRAC                    # of VDD: an output at the model's level (func.rail: bench/func.py's)
SETTLE_FRAC = kit.spec("libindep.settle_frac")  # of VDD: an output that switched has settled by the end of its step
KINDS = ("timing", "energy", "hidden", "cap")
UNITS = ("ns", "pj", "pf")


def windows(slew, load, corner_name, what):
    """The windows of a measured edge at a point, in s from the edge: {'table': energy window
    of an edge that switches an output (its ramp + WIN_AFTER + WIN_PER_PF x load, + WIN_CORNER
    at the corners named), 'hidden': of one that switches none (ramp + HIDDEN_AFTER), 'cap':
    CAP_WIN when the run states capacitances}, and the measured step: the longest window +
    GAP, at least NAV_STEP, rounded up to 0.1 ns."""
    ramp = slew * 1e-9 / 0.8
    w = {"table": ramp + WIN_AFTER + WIN_PER_PF * load + WIN_CORNER.get(corner_name, 0.0),
         "hidden": ramp + HIDDEN_AFTER}
    if "cap" in what:
        w["cap"] = CAP_WIN
    t = max(max(w.values()) + GAP, NAV_STEP)
    return w, -(-round(t * 1e13) // 1000) / 1e10


# ------------------------------------------------------------------ limits and judge
def limits(path=None):
    """{rel_ns, floor_ns, rel_pj, floor_pj, rel_pf, floor_pf} from tech/spec.tsv (libindep.*)."""
    rows = kit.read_spec(path)
    out = {}
    for u in UNITS:
        for what in ("rel", "floor"):
            name = f"libindep.{what}_{u}"
            if name not in rows:
                raise kit.CheckError(f"{kit.shown(path or kit.SPEC)}: no limit {name}")
            out[f"{what}_{u}"] = rows[name]["value"]
    return out


def unit_of(entry):
    """The unit of an entry key 'timing/...', 'power/...', 'hidden/...', 'cap/...'."""
    head = entry.split("/", 1)[0]
    return {"timing": "ns", "power": "pj", "hidden": "pj", "cap": "pf"}[head]


def kind_of(entry):
    head = entry.split("/", 1)[0]
    return {"timing": "timing", "power": "energy", "hidden": "hidden", "cap": "cap"}[head]


def worst(values):
    """The worst over states of [(value, state), ...], where one state may come with several
    values (the walk enters it by different transitions: its unmodelled history): (lo,
    state_lo, hi, state_hi) with hi the largest value of all and lo the largest over states
    of each state's smallest value. A value made in the worst state by any history lies in
    [lo, hi]; lo == hi when every state was met once. The first state wins a tie."""
    least = {}
    for v, s in values:
        least[s] = min(v, least.get(s, v))
    hi = lo = None
    for v, s in values:
        if hi is None or v > hi[0]:
            hi = (v, s)
    for s, v in least.items():
        if lo is None or v > lo[0]:
            lo = (v, s)
    return lo[0], lo[1], hi[0], hi[1]


def compare(lib_value, values, lim, unit):
    """A Liberty value against per-state measurements: (ok, deviation from the worst band as
    a fraction of the allowed difference, relative deviation or None, the band's nearer end,
    its state). Allowed: libindep.rel_<unit> of that end or libindep.floor_<unit>, whichever
    is larger."""
    lo, s_lo, hi, s_hi = worst(values)
    ref, state = (hi, s_hi) if lib_value >= hi else (lo, s_lo) if lib_value <= lo else (lib_value, s_hi)
    d = lib_value - ref
    allowed = max(lim[f"rel_{unit}"] * abs(ref), lim[f"floor_{unit}"])
    rel = d / abs(ref) if ref != 0 else None
    return abs(d) <= allowed, abs(d) / allowed, rel, ref, state


def judge(committed, measured, lim):
    """The verdict, a pure function. committed: {(cell, corner, entry): Liberty value};
    measured: {(cell, corner, entry): [(value, state), ...]} (every state the bench met,
    a state again for each history it was entered by); lim: limits(). An entry is
    'timing/<out>/<related>/<type>/<table>@<slew>,<load>', 'power/<out>/<related>/<table>@<slew>,<load>',
    'hidden/<pin>/<table>@<slew>' or 'cap/<pin>/rise|fall|max'. Each committed value is
    compared with the worst (largest) over the states (worst(): the band its histories span);
    a committed entry without measurements and a measured one the Liberty lacks disagree.
    Returns the failures, sorted: dicts (cell, corner, entry, lib, indep (the band's nearer
    end), band (lo, hi), state, why)."""
    fails = []
    for key in sorted(set(committed) | set(measured)):
        cell, corner, entry = key
        vals = measured.get(key) or []
        if key not in committed:
            lo, _, hi, s_hi = worst(vals)
            fails.append(dict(cell=cell, corner=corner, entry=entry, lib=None, indep=hi, band=(lo, hi), state=s_hi,
                              why="the Liberty has no such entry"))
            continue
        if not vals:
            fails.append(dict(cell=cell, corner=corner, entry=entry, lib=committed[key], indep=None, band=None,
                              state=None, why="no event of the walk measures it"))
            continue
        ok, _, _, ref, state = compare(committed[key], vals, lim, unit_of(entry))
        if not ok:
            lo, _, hi, _ = worst(vals)
            fails.append(dict(cell=cell, corner=corner, entry=entry, lib=committed[key], indep=ref, band=(lo, hi),
                              state=state, why="beyond the limit"))
    return fails


def deviations(committed, measured, lim):
    """{(cell, corner, kind): (fraction of allowed, relative deviation, entry, lib, (lo, hi)
    of the independent worst, count)}: the largest deviation of each cell, corner and kind
    over the entries both have."""
    out = {}
    for key in committed:
        vals = measured.get(key)
        if not vals:
            continue
        cell, corner, entry = key
        _, frac, rel, _, _ = compare(committed[key], vals, lim, unit_of(entry))
        lo, _, hi, _ = worst(vals)
        k = (cell, corner, kind_of(entry))
        n = out[k][5] + 1 if k in out else 1
        if k not in out or frac > out[k][0]:
            out[k] = (frac, rel, entry, committed[key], (lo, hi), n)
        else:
            out[k] = out[k][:5] + (n,)
    return out


def fmt_value(v, unit):
    if v is None:
        return "-"
    if unit == "ns":
        return f"{v * 1e3:.2f} ps"
    if unit == "pj":
        return f"{v * 1e3:.3f} fJ"
    return f"{v * 1e3:.4f} fF"


def failure_text(f):
    u = unit_of(f["entry"])
    ent, _, at = f["entry"].partition("@")
    at = f" at {at}" if at else ""
    if f["lib"] is None:
        return (f"{f['cell']} {f['corner']} {ent}{at}: measured {fmt_value(f['indep'], u)} (worst state "
                f"{f['state']}), {f['why']}")
    if f["indep"] is None:
        return f"{f['cell']} {f['corner']} {ent}{at}: Liberty {fmt_value(f['lib'], u)}, {f['why']}"
    rel = (f["lib"] - f["indep"]) / abs(f["indep"]) * 100 if f["indep"] else float("inf")
    lo, hi = f["band"]
    band = "" if lo == hi else f" (its histories: {fmt_value(lo, u)} to {fmt_value(hi, u)})"
    return (f"{f['cell']} {f['corner']} {ent}{at}: Liberty {fmt_value(f['lib'], u)}, independent worst "
            f"{fmt_value(f['indep'], u)}{band} ({rel:+.1f} %), worst state {f['state']}")


# ------------------------------------------------------------------ the Liberty's numbers
def template_index(lib):
    """{template: (index_1, index_2 or None, variable_1)} of a parsed library."""
    out = {}
    for g in lib[2]:
        if len(g) == 3 and g[0] in ("lu_table_template", "power_lut_template"):
            a = liberty.attrs(g[2])
            ix = {it[0]: [float(x) for x in liberty.unq(it[1][0]).split(",")] for it in g[2]
                  if len(it) == 2 and it[0] in ("index_1", "index_2") and isinstance(it[1], list)}
            out[liberty.unq(g[1][0])] = (ix.get("index_1"), ix.get("index_2"), a.get("variable_1", ""))
    return out


def table_index(group, tmpl):
    """(index_1, index_2, variable_1) of a table group: its own indices where it states
    them, else its template's."""
    i1, i2, var1 = tmpl[liberty.unq(group[1][0])]
    for it in group[2]:
        if len(it) == 2 and it[0] in ("index_1", "index_2") and isinstance(it[1], list):
            ix = [float(x) for x in liberty.unq(it[1][0]).split(",")]
            i1, i2 = (ix, i2) if it[0] == "index_1" else (i1, ix)
    return i1, i2, var1


def at_point(tab, tmpl, slew, load, where):
    """The value of table `tab` (parsed values) with index tmpl (table_index()) at a grid
    point."""
    i1, i2, var1 = tmpl
    if i2 is None:
        if slew not in i1:
            raise kit.CheckError(f"{where}: slew {slew} ns is not a point of the table index {i1}")
        return tab[i1.index(slew)]
    sl, ld = (i1, i2) if "capacitance" not in var1 else (i2, i1)
    if slew not in sl or load not in ld:
        raise kit.CheckError(f"{where}: ({slew} ns, {load} pF) is not a point of the table index")
    r, c = sl.index(slew), ld.index(load)
    return tab[r][c] if "capacitance" not in var1 else tab[c][r]


def committed_numbers(path, cells, points):
    """{(cell, corner, entry): value} of a Liberty file at the compared points: every table
    of every timing arc (but setup/hold) and every internal-power table at points
    [(slew, load)], hidden power at HIDDEN_SLEW when CAP_POINT is among them, every input
    pin's rise_capacitance, fall_capacitance and capacitance."""
    lib = liberty.load(path)
    corner = liberty.corner_of(lib)
    tmpl = template_index(lib)
    out = {}
    seen = set()
    for cg in liberty.groups(lib[2], "cell"):
        cell = liberty.unq(cg[1][0])
        if cell not in cells:
            continue
        seen.add(cell)
        for pg in liberty.groups(cg[2], "pin"):
            pin = liberty.unq(pg[1][0])
            pa = liberty.attrs(pg[2])
            if pa.get("direction") == "input":
                for k, name in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("max", "capacitance")):
                    if name not in pa:
                        raise kit.CheckError(f"{kit.shown(path)}: {cell} pin {pin} has no {name}")
                    out[(cell, corner, f"cap/{pin}/{k}")] = float(pa[name])
            for tg in liberty.groups(pg[2], "timing"):
                ta = liberty.attrs(tg[2])
                typ = ta.get("timing_type", "combinational")
                if typ.startswith(("setup", "hold", "recovery", "removal", "min_pulse")):
                    continue
                for g in tg[2]:
                    if len(g) != 3 or g[0] not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        continue
                    tab = liberty.tables_of([g])[g[0]]
                    t = table_index(g, tmpl)
                    for s, l in points:
                        out[(cell, corner, f"timing/{pin}/{ta['related_pin']}/{typ}/{g[0]}@{s:g},{l:g}")] = \
                            at_point(tab, t, s, l, f"{kit.shown(path)} {cell} {pin} {g[0]}")
            for ip in liberty.groups(pg[2], "internal_power"):
                ia = liberty.attrs(ip[2])
                for g in ip[2]:
                    if len(g) != 3 or g[0] not in ("rise_power", "fall_power"):
                        continue
                    tab = liberty.tables_of([g])[g[0]]
                    t = table_index(g, tmpl)
                    where = f"{kit.shown(path)} {cell} {pin} {g[0]}"
                    if "related_pin" in ia:
                        for s, l in points:
                            out[(cell, corner, f"power/{pin}/{ia['related_pin']}/{g[0]}@{s:g},{l:g}")] = \
                                at_point(tab, t, s, l, where)
                    elif CAP_POINT in points:
                        out[(cell, corner, f"hidden/{pin}/{g[0]}@{HIDDEN_SLEW:g}")] = \
                            at_point(tab, t, HIDDEN_SLEW, None, where)
    missing = set(cells) - seen
    if missing:
        raise kit.CheckError(f"{kit.shown(path)}: no cell {', '.join(sorted(missing))}")
    return corner, out


# ------------------------------------------------------------------ the walk and its deck
def pair_walk(seq, st, n, switching_only=False, chained=False):
    """A walk (variable vectors, bit b = variable b) and its measured steps: every
    single-variable flip from every reachable (vector, model state), after every transition
    into that state, that transition taken by a step of the way (NAV_STEP, NAV_RAMP edges)
    and the flip measured right after it. A state's unmodelled history (an internal node of
    a series stack, a floating output kicked by the last edge) is one transition deep, and
    the worst over states then covers it; the edge before a measured edge is always one of
    the way's, as in the Liberty's pre-sequence. seq, st: a cover walk and its model states
    (bench/func.py cover_walk: every transition of the graph once); transitions touching a
    power-up (unknown) state are only passed through. switching_only: only the flips that
    change an output are measured (the table points that state no capacitance and no
    hidden power). Grown greedily: the nearest untaken (transition in, flip out) pair, over
    transitions already known. Returns (vectors, measured: one flag per step). chained:
    chained_walk's walk of the same pairs instead."""
    trans = {}
    for k in range(len(seq) - 1):
        trans[(seq[k], st[k], (seq[k] ^ seq[k + 1]).bit_length() - 1)] = (seq[k + 1], st[k + 1])
    known = lambda node: "x" not in node[1]  # noqa: E731
    todo = set()
    for t, nxt in trans.items():
        if known(t[:2]) and known(nxt):
            todo.update((t, b) for b in range(n) if (nxt[0], nxt[1], b) in trans and known(trans[(nxt[0], nxt[1], b)])
                        and (not switching_only or trans[(nxt[0], nxt[1], b)][1] != nxt[1]))
    if chained:
        return chained_walk(seq, st, n, trans, todo, known)
    k = 0
    while not known((seq[k], st[k])):
        k += 1
    walk, meas = list(seq[:k + 1]), [False] * (k + 1)
    node = (seq[k], st[k])
    while todo:
        prev, queue, goal = {node: None}, [node], None
        while queue and goal is None:
            nxt_q = []
            for m in queue:
                for c in range(n):
                    t = (m[0], m[1], c)
                    pend = [b for b in range(n) if (t, b) in todo]
                    if pend:
                        goal = (m, c, pend[0])
                        break
                if goal:
                    break
                for c in range(n):
                    t = (m[0], m[1], c)
                    if t in trans and trans[t] not in prev:
                        prev[trans[t]] = m
                        nxt_q.append(trans[t])
            queue = nxt_q
        if goal is None:
            raise kit.CheckError(f"the pair walk cannot reach {len(todo)} (transition, flip) pairs, e.g. {sorted(todo)[0]}")
        m, c, b = goal
        path = []
        while prev[m] is not None:
            path.append(m[0])
            m = prev[m]
        t_in = (goal[0][0], goal[0][1], c)
        todo.discard((t_in, b))
        mid = trans[t_in]
        walk += list(reversed(path)) + [mid[0], mid[0] ^ (1 << b)]
        meas += [False] * (len(path) + 1) + [True]
        node = trans[(mid[0], mid[1], b)]
    return walk, meas


def chained_walk(seq, st, n, trans, todo, known):
    """pair_walk's pairs with every step measured: each measured edge is the next one's
    transition in (at the point's slew)."""
    k = 0
    while not (known((seq[k], st[k])) and known((seq[k + 1], st[k + 1]))):
        k += 1
    walk = list(seq[:k + 2])
    cur = (seq[k], st[k], (seq[k] ^ seq[k + 1]).bit_length() - 1)
    while todo:
        prev, queue, goal = {cur: None}, [cur], None
        while queue and goal is None:
            nxt_q = []
            for t in queue:
                node = trans[t]
                pend = [b for b in range(n) if (t, b) in todo]
                if pend:
                    goal = (t, pend[0])
                    break
                for b in range(n):
                    t2 = (node[0], node[1], b)
                    if t2 in trans and t2 not in prev:
                        prev[t2] = t
                        nxt_q.append(t2)
            queue = nxt_q
        if goal is None:
            raise kit.CheckError(f"the pair walk cannot reach {len(todo)} (transition, flip) pairs, e.g. {sorted(todo)[0]}")
        t, b_out = goal
        path = []
        while prev[t] is not None:
            path.append(t[2])
            t = prev[t]
        last = cur
        for b in list(reversed(path)) + [b_out]:
            todo.discard((last, b))
            node = trans[last]
            walk.append(node[0] ^ (1 << b))
            last = (node[0], node[1], b)
        cur = last
    return walk, [False] * (k + 1) + [True] * (len(walk) - k - 1)


def cover_of(cell, work):
    """(variable vectors, model states) of bench/func.py's cover walk of a cell."""
    ins, outs = func.model_ports(cell)
    os.makedirs(work, exist_ok=True)
    seq, exp, left = func.cover_walk(cell, ins, outs, func.variables(ins), work)
    holes = [x for x in left if "x" not in x[1]]
    if holes:
        raise kit.CheckError(f"{cell}: the walk cannot reach {len(holes)} transitions, e.g. {holes[0]}")
    return seq, [tuple(e[o] for o in outs) for e in exp]


def walks_of(cell, work, chained=None):
    """{'full': Walk, 'switching': Walk, 'full@<b>' / 'switching@<b>': the power-up walk of
    variable b} of a cell (one cover walk for all). The switching walk enters every
    measured state by a step of the way (NAV_RAMP edges); so does the full walk, but for a
    cell of HISTORY_FREE without a three-state output (or chained=True), whose full walk is
    chained (chained_walk). A power-up walk measures one flip from the state the
    transient's operating point starts in (its floating and weak nodes at their leakage
    balance: a history no walk of edges returns to), the first step of the way NAV_STEP
    long, as the Liberty's pre-sequence of one vector; one per variable whose flip there
    leaves and enters known model states (and, for 'switching@<b>', changes an output)."""
    cov = cover_of(cell, work)
    seq, st = cov
    outs = func.model_ports(cell)[1]
    zouts = [o for i, o in enumerate(outs) if any(q[i] == "z" for q in st)]
    if chained is None:
        chained = cell in HISTORY_FREE and not zouts
    if chained and zouts:
        raise kit.CheckError(f"{cell}: a cell with a three-state output is not walked chained (its hold and pull "
                             "switches close on the step of the way before a measured edge)")
    out = {"full": Walk(cell, work, cover=cov, chained=chained, zouts=zouts),
           "switching": Walk(cell, work, switching_only=True, cover=cov, zouts=zouts)}
    nxt = {(seq[k], st[k], (seq[k] ^ seq[k + 1]).bit_length() - 1): st[k + 1] for k in range(len(seq) - 1)}
    for b in range(len(out["full"].vars)):
        after = nxt.get((seq[0], st[0], b))
        if after is None or "x" in st[0] or "x" in after:
            continue
        for kind in ("full", "switching"):
            if kind == "full" or after != st[0]:
                out[f"{kind}@{b}"] = Walk(cell, work, cover=cov, steps=([seq[0], seq[0] ^ (1 << b)], [False, True]),
                                          zouts=zouts, types=out["full"].types)
                out[f"{kind}@{b}"].reltol = RELTOL_POWER_UP
    return out


class Walk:
    """The model's walk of a cell (pair_walk; switching_only: of the flips that change an
    output): inputs, outputs, variables, pin vectors, the model's outputs after each step,
    which steps are measured (meas; the others are the way's), and the outputs that are
    ever Z."""

    def __init__(self, cell, work, switching_only=False, cover=None, steps=None, zouts=None, types=None, chained=False):
        """cover: (seq, states) of the cell's cover walk when already made (cover_of());
        steps: (variable vectors, measured flags) of a walk given (else pair_walk's); zouts,
        types: the three-state outputs and the timing types (related_types()) when given
        (a short walk may meet neither every Z nor both edges of an arc)."""
        self.cell = cell
        self.ins, self.outs = func.model_ports(cell)
        self.vars = func.variables(self.ins)
        seq, st = cover or cover_of(cell, work)
        seq2, self.meas = steps or pair_walk(seq, st, len(self.vars), switching_only, chained)
        self.vecs = func.pin_vectors(self.ins, self.vars, seq2)
        self.exp = func.run_model(cell, self.ins, self.outs, self.vecs, work)
        # the model on the longer walk must follow the graph the cover walk found
        graph = {}
        for k in range(len(seq)):
            graph.setdefault(seq[k], set()).add(st[k])
        for k, v in enumerate(seq2):
            if tuple(self.exp[k][o] for o in self.outs) not in graph.get(v, ()):
                raise kit.CheckError(f"{cell}: the model's state at step {k} of the pair walk is not one the cover walk met")
        self.zouts = zouts if zouts is not None else [o for o in self.outs if any(e[o] == "z" for e in self.exp)]
        # the variable each step flips
        self.flip = [None]
        for k in range(1, len(self.vecs)):
            moved = [v for v in self.vars if self.vecs[k][v[0]] != self.vecs[k - 1][v[0]]]
            if len(moved) != 1:
                raise kit.CheckError(f"{cell}: step {k} of the walk moves {len(moved)} variables")
            self.flip.append(moved[0])
        self.types = types if types is not None else related_types(self)
        self.reltol = RELTOL_Z if self.zouts else RELTOL

    def state(self, k):
        """The state before step k's edge: the input vector and the model's outputs."""
        v = self.vecs[k - 1]
        return " ".join(f"{p}={v[p]}" for p in self.ins) + ", " + " ".join(
            f"{o}={self.exp[k - 1][o].upper()}" for o in self.outs)


def pwl_text(times_levels):
    return "PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in times_levels) + ")"


def step_times(walk, step):
    """The edge time (s) of every step of a walk and the run's end: the way's steps
    NAV_STEP long, the measured ones `step` (windows())."""
    t = [0.0]
    for k in range(1, len(walk.vecs)):
        t.append(t[-1] + (step if walk.meas[k - 1] else NAV_STEP))
    return t, t[-1] + (step if walk.meas[-1] else NAV_STEP)


def write_deck(walk, netlist, subckt, corner, slew, loads, step, switches, path):
    """The walk's deck at one point: the measured edges a ramp of slew/0.8, the way's
    NAV_RAMP; loads {output: pF}; switches: the hold and pull switches of the three-state
    outputs around their measured enable and disable edges (else the outputs carry their
    loads alone). A switch closes GAP/2 before the edge of the way that enters the measured
    state (the previous measured step's windows are over by then); the hold opens HOLD_OPEN
    before the measured edge, the pull at the end of its step's windows. Writes `path`; the
    waveforms go to the raw file beside it."""
    vdd = corner["vdd"]
    ramp = slew * 1e-9 / 0.8
    ports = func.subckt_ports(netlist, subckt)
    need = set(walk.ins + walk.outs + ["VDD", "VSS"])
    if set(ports) != need:
        raise kit.CheckError(f"{netlist}: .subckt {subckt} ports {ports} are not the model's pins + VDD VSS")
    n = len(walk.vecs)
    t, t_stop = step_times(walk, step)
    L = [f"* {walk.cell} {corner['name']}: independent Liberty bench, walk of {n} steps ({sum(walk.meas)} measured, "
         f"{step * 1e9:g} ns, input slew {slew:g} ns; the way's {NAV_STEP * 1e9:g} ns, {NAV_RAMP * 1e12:g} ps edges), "
         "loads " + " ".join(f"{o}={c:g}pF" for o, c in loads.items()),
         spice.corner_lib(corner).rstrip(), f".include {netlist}",
         f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0"]
    for p in walk.ins:
        pts = [(0.0, walk.vecs[0][p] * vdd)]
        for k in range(1, n):
            a, b = walk.vecs[k - 1][p], walk.vecs[k][p]
            if a != b:
                pts += [(t[k], a * vdd), (t[k] + (ramp if walk.meas[k] else NAV_RAMP), b * vdd)]
        L.append(f"V{p} {p} 0 {pwl_text(pts)}")
    L.append(f"XDUT {' '.join(ports)} {subckt}")
    for o in walk.outs:
        L.append(f"CL_{o} {o} 0 {loads[o] * 1e-12:.6g}")
    L.append(f".model lix_hold sw vt=0.5 vh=0.1 ron={R_HOLD:g} roff=1e15")
    L.append(f".model lix_pull sw vt=0.5 vh=0.1 ron={R_PULL:g} roff=1e15")
    for o in (walk.zouts if switches else []):
        hold_c, hold_v, pull_c, pull_v = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
        for k in range(1, n):
            if not walk.meas[k]:
                continue
            a, b = walk.exp[k - 1][o], walk.exp[k][o]
            t0, close = t[k], t[k - 1] - GAP / 2
            if a == "z" and b in "01":       # enable: hold at the opposite level, open before the edge
                lvl = vdd if b == "0" else 0.0
                if k == 1:                   # from power-up: closed from the start
                    hold_v, hold_c = [(0.0, lvl)], [(0.0, 1.0)]
                else:
                    hold_v += [(close - 0.03e-9, hold_v[-1][1]), (close - 0.02e-9, lvl)]
                    hold_c += [(close, 0.0), (close + 1e-12, 1.0)]
                hold_c += [(t0 - HOLD_OPEN - 1e-12, 1.0), (t0 - HOLD_OPEN, 0.0)]
            elif a in "01" and b == "z":     # disable: 10 kOhm to the opposite rail to the windows' end
                lvl = vdd if a == "0" else 0.0
                end = t0 + step - GAP
                if k == 1:
                    pull_v, pull_c = [(0.0, lvl)], [(0.0, 1.0)]
                else:
                    pull_v += [(close - 0.03e-9, pull_v[-1][1]), (close - 0.02e-9, lvl)]
                    pull_c += [(close, 0.0), (close + 1e-12, 1.0)]
                pull_c += [(end - 1e-12, 1.0), (end, 0.0)]
        L += [f"VHC_{o} HC_{o} 0 {pwl_text(hold_c)}", f"VHL_{o} HL_{o} 0 {pwl_text(hold_v)}",
              f"SH_{o} {o} HL_{o} HC_{o} 0 lix_hold",
              f"VPC_{o} PC_{o} 0 {pwl_text(pull_c)}", f"VPL_{o} PL_{o} 0 {pwl_text(pull_v)}",
              f"SP_{o} {o} PL_{o} PC_{o} 0 lix_pull"]
    L.append(f".option method=gear reltol={walk.reltol:g} trtol=1")
    L += [".control",
          "save " + " ".join(f"v({p})" for p in walk.ins + walk.outs) + " i(vdd) " +
          " ".join(f"i(v{p})" for p in walk.ins),
          f"tran 1p {t_stop:.9g} 0 {TMAX_Z if walk.zouts else TMAX:g}",
          "set filetype=binary", f"write {os.path.basename(path)[:-3]}.raw",
          ".endc", ".end", ""]
    with open(path, "w") as f:
        f.write("\n".join(L))


def read_raw(path):
    """{vector name (lower case): numpy array} of an ngspice binary raw file (real data)."""
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise kit.CheckError(f"{path}: not a binary raw file")
    head = data[:i].decode(errors="replace").splitlines()
    nv = npts = None
    names, invars = [], False
    for ln in head:
        if ln.startswith("Flags:") and "complex" in ln:
            raise kit.CheckError(f"{path}: complex data")
        if ln.startswith("No. Variables:"):
            nv = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            invars = True
        elif invars and ln.strip():
            names.append(ln.split()[1].lower())
    if nv is None or npts is None or len(names) != nv:
        raise kit.CheckError(f"{path}: malformed raw header")
    arr = np.frombuffer(data[i + 8:], dtype="<f8", count=nv * npts).reshape(npts, nv)
    return {n: arr[:, k] for k, n in enumerate(names)}


# ------------------------------------------------------------------ measuring the waveforms
class Wave:
    def __init__(self, raw, where):
        self.t = raw["time"]
        self.raw = raw
        self.where = where

    def v(self, name):
        key = name.lower()
        if key not in self.raw:
            raise kit.CheckError(f"{self.where}: no vector {name} in the raw file")
        return self.raw[key]

    def at(self, y, t):
        return float(np.interp(t, self.t, y))

    def integral(self, y, t0, t1):
        """Trapezoidal integral of y from t0 to t1 (end points interpolated)."""
        m = (self.t > t0) & (self.t < t1)
        ts = np.concatenate(([t0], self.t[m], [t1]))
        ys = np.concatenate(([self.at(y, t0)], y[m], [self.at(y, t1)]))
        return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)

    def mean(self, y, t0, t1):
        return self.integral(y, t0, t1) / (t1 - t0)

    def crossings(self, y, level, t0, t1, rising):
        """Times in (t0, t1) where y crosses level in the direction given."""
        m = np.nonzero((self.t >= t0) & (self.t <= t1))[0]
        if len(m) < 2:
            return []
        ys, ts = y[m] - level, self.t[m]
        if rising:
            idx = np.nonzero((ys[:-1] < 0) & (ys[1:] >= 0))[0]
        else:
            idx = np.nonzero((ys[:-1] > 0) & (ys[1:] <= 0))[0]
        return [float(ts[j] - ys[j] * (ts[j + 1] - ts[j]) / (ys[j + 1] - ys[j])) for j in idx]

    def last_crossing(self, y, level, t0, t1, rising, what):
        c = self.crossings(y, level, t0, t1, rising)
        if not c:
            raise kit.CheckError(f"{self.where}: {what}: no crossing of {level:.4g} V")
        return c[-1]

    def first_crossing(self, y, level, t0, t1, rising, what):
        c = self.crossings(y, level, t0, t1, rising)
        if not c:
            raise kit.CheckError(f"{self.where}: {what}: no crossing of {level:.4g} V")
        return c[0]


def related_types(walk):
    """{(output, variable primary pin): timing type} of the 0/1 <-> 0/1 arcs: combinational
    when edges of both directions change the output, else 'rising' / 'falling' by the
    primary pin's edge (each pin of the variable then gets its own edge type)."""
    dirs = {}
    for k in range(1, len(walk.vecs)):
        var = walk.flip[k]
        up = walk.vecs[k][var[0]] == 1
        for o in walk.outs:
            a, b = walk.exp[k - 1][o], walk.exp[k][o]
            if a in "01" and b in "01" and a != b:
                dirs.setdefault((o, var[0]), set()).add(up)
    return {k: ("combinational" if len(d) == 2 else ("rising" if True in d else "falling")) for k, d in dirs.items()}


def analyse(walk, wave, corner, slew, loads, step, win, measured_outs, what, switches, point_text):
    """Per-state values of one run: ({entry: [(value, state), ...]}, {entry: [(static
    energy, state), ...]}) in ns, pJ, pF. step, win: windows(); measured_outs: the outputs
    whose arcs this run states (at the point's load); what: the kinds it states ('tables',
    'cap', 'hidden'); switches: the run has the hold and pull switches (write_deck)."""
    vdd = corner["vdd"]
    ramp = slew * 1e-9 / 0.8
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    types = walk.types
    i_vdd = wave.v("i(vdd)")
    times, _ = step_times(walk, step)
    res, static = {}, {}

    def add(entry, value, k, st=None):
        res.setdefault(entry, []).append((value, walk.state(k)))
        if st is not None:
            static.setdefault(entry, []).append((st, walk.state(k)))

    for k in range(1, len(walk.vecs)):
        if not walk.meas[k]:
            continue
        before, after = walk.exp[k - 1], walk.exp[k]
        t0 = times[k]
        t50 = t0 + ramp / 2
        t_end = t0 + step - GAP
        var = walk.flip[k]
        pins = func.var_pins(var)
        where = (f"{walk.cell} {corner['name']} {point_text} step {k} ({var[0]} "
                 f"{'rises' if walk.vecs[k][var[0]] else 'falls'}, from {walk.state(k)})")
        # an output that switches: at the model's level at the edge (at most RAIL_FRAC of VDD
        # inside the rail, bench/func.py's criterion; a floating output, a held C-element,
        # may sit beyond the rail where an edge kicked it; one that a disable edge releases
        # sits wherever its driver holds it against the pull: on the model's side of 50 %)
        # and settled within SETTLE_FRAC of its new level at the end of the step's windows
        for o in [o for o in walk.outs if before[o] != after[o]]:
            y = wave.v(f"v({o})")
            a, b = before[o], after[o]
            inner = 0.5 if b == "z" and switches else 1 - RAIL_FRAC
            if a in "01" and (wave.at(y, t0) < inner * vdd if a == "1" else wave.at(y, t0) > (1 - inner) * vdd):
                raise kit.CheckError(f"{where}: {o} is not at the model's {a} at the edge "
                                     f"(the cell disagrees with its model, or the way's step is too short)")
            if b in "01" and abs(wave.at(y, t_end) - (vdd if b == "1" else 0.0)) > SETTLE_FRAC * vdd:
                raise kit.CheckError(f"{where}: {o} is not within {SETTLE_FRAC * 100:g} % of VDD of the model's {b} "
                                     f"at {t_end * 1e9:.3f} ns (the step is too short)")
        switching = [o for o in walk.outs if before[o] != after[o] and after[o] in "01"]
        changed = [o for o in walk.outs if before[o] != after[o]]
        # supply energy of the event over its window, less the static current the new state
        # draws at the window's end (its mean over the last STATIC_WIN) over the window
        w = win["table"] if changed else win["hidden"]
        i_static = wave.mean(i_vdd, t0 + w - STATIC_WIN, t0 + w)
        e_static = -vdd * i_static * w * 1e12
        e_sup = -vdd * wave.integral(i_vdd, t0, t0 + w) * 1e12 - e_static
        if "cap" in what:
            for p in pins:
                q = wave.integral(wave.v(f"i(v{p})"), t0, t0 + CAP_WIN)
                up = walk.vecs[k][p] == 1
                c = (-q if up else q) / vdd * 1e12
                add(f"cap/{p}/{'rise' if up else 'fall'}", c, k)
                add(f"cap/{p}/max", c, k)
        if not changed:
            if "hidden" in what:
                for p in pins:
                    up = walk.vecs[k][p] == 1
                    add(f"hidden/{p}/{'rise' if up else 'fall'}_power@{HIDDEN_SLEW:g}", e_sup / len(pins), k,
                        e_static / len(pins))
            continue
        rising = [o for o in switching if after[o] == "1"]
        e_int = e_sup - sum(loads[o] * vdd ** 2 for o in rising)
        for o in changed:
            if o not in measured_outs or "tables" not in what:
                continue
            a, b = before[o], after[o]
            y = wave.v(f"v({o})")
            if b in "01":
                up = b == "1"
                tc = wave.last_crossing(y, mid, t0, t_end, up, f"{o} 50 %")
                t10 = wave.last_crossing(y, lo if up else hi, t0, tc, up, f"{o} {'10' if up else '90'} %")
                t90 = wave.first_crossing(y, hi if up else lo, tc, t_end, up, f"{o} {'90' if up else '10'} %")
                delay, trans = tc - t50, t90 - t10
                rf = "rise" if up else "fall"
                kind = "three_state_enable" if a == "z" else None
            else:
                v0 = wave.at(y, t0)
                up = a == "0"
                rail = vdd if up else 0.0
                thr = v0 + (0.1 * vdd if up else -0.1 * vdd)
                td = wave.first_crossing(y, thr, t0, t_end, up, f"{o} 10 % of VDD from {v0:.3f} V")
                t1 = wave.first_crossing(y, v0 + 0.1 * (rail - v0), t0, t_end, up, f"{o} 10 % of the swing")
                t2 = wave.first_crossing(y, v0 + 0.9 * (rail - v0), t1, t_end, up, f"{o} 90 % of the swing")
                delay, trans = td - t50, t2 - t1
                rf = "rise" if up else "fall"     # cell_rise = 0 -> Z, cell_fall = 1 -> Z
                kind = "three_state_disable"
            for p in pins:
                if kind:
                    typ = kind
                else:
                    t = types[(o, var[0])]
                    if t == "combinational":
                        typ = t
                    else:
                        pin_up = walk.vecs[k][p] == 1
                        typ = "rising_edge" if pin_up else "falling_edge"
                add(f"timing/{o}/{p}/{typ}/cell_{rf}@{point_text}", delay * 1e9, k)
                add(f"timing/{o}/{p}/{typ}/{rf}_transition@{point_text}", trans * 1e9, k)
                if kind != "three_state_disable":
                    add(f"power/{o}/{p}/{rf}_power@{point_text}", e_int / len(switching) / len(pins), k,
                        e_static / len(switching) / len(pins))
    return res, static


def run_point(walks, cell, corner, run, work):
    """One ngspice run of a walk (a plan_runs() entry; walks: walks_of()): the output
    `loaded` (None: all) at the point's load, the others at OTHER_LOAD; returns analyse()'s
    values."""
    walk = walks[run["walk"]]
    slew, load, loaded, what, switches = run["slew"], run["load"], run["loaded"], run["what"], run["switches"]
    loads = {o: (load if loaded in (None, o) else OTHER_LOAD) for o in walk.outs}
    outs = walk.outs if loaded is None else [loaded]
    win, step = windows(slew, load, corner["name"], what)
    net, sub = func.default_netlist(cell)
    spice.prepare_dir(work)
    tag = f"walk_{slew:g}_{load:g}" + (f"_{loaded}" if loaded else "") + ("" if switches or not walk.zouts else "_free")
    kind, _, b = run["walk"].partition("@")
    tag += ("" if kind == "full" else "_sw") + (f"_pu{b}" if b else "")
    deck = os.path.join(work, tag + ".sp")
    raw = deck[:-3] + ".raw"
    if os.path.exists(raw):
        os.remove(raw)
    write_deck(walk, net, sub, corner, slew, loads, step, switches, deck)
    spice.run(deck)
    wave = Wave(read_raw(raw), kit.shown(deck))
    return analyse(walk, wave, corner, slew, loads, step, win, outs, what, switches, f"{slew:g},{load:g}")


def plan_runs(walks, corner_name):
    """The runs of a cell at a corner (walks: walks_of()): [{slew, load, loaded (an output
    or None), what (the kinds stated: tables, cap, hidden), switches, walk (a key of
    walks)}]. Tables at the corner's points (one run per output where a cell has several
    and the load is not OTHER_LOAD); capacitance and hidden power at CAP_POINT with the
    outputs carrying their loads alone: a cell with a three-state output gets a run of its
    own for them, without the enable hold and the disable pull that its tables are measured
    with. A run that states tables alone walks only the flips that change an output (after
    every transition into their states); one that states capacitance or hidden power walks
    every flip. Each run again on every power-up walk of its kind (one short run each)."""
    walk = walks["full"]
    points = TABLE_POINTS if corner_name == TABLE_CORNER else [CAP_POINT]
    if CAP_POINT not in points:
        raise kit.CheckError("the capacitance point is not among the points")
    runs = []
    for s, l in points:
        per_out = len(walk.outs) > 1 and l != OTHER_LOAD
        for o in (walk.outs if per_out else [None]):
            what = {"tables"}
            if (s, l) == CAP_POINT and not walk.zouts:
                what |= {"cap", "hidden"}
            runs.append(dict(slew=s, load=l, loaded=o, what=what, switches=True,
                             walk="full" if what != {"tables"} else "switching"))
    if walk.zouts:
        runs.append(dict(slew=CAP_POINT[0], load=CAP_POINT[1], loaded=None, what={"cap", "hidden"}, switches=False,
                         walk="full"))
    return runs + [dict(r, walk=key) for r in runs for key in sorted(walks)
                   if key.startswith(r["walk"] + "@")]


def points_of(corner_name):
    return TABLE_POINTS if corner_name == TABLE_CORNER else [CAP_POINT]


def measure_cell(cell, corner_name, walks, work_root):
    """Every run of a cell at a corner, merged: ({entry: [(value, state), ...]}, {entry:
    [(static energy, state), ...]}); walks: walks_of()."""
    corner = func.corner_by_name(corner_name)
    out, static = {}, {}
    for run in plan_runs(walks, corner_name):
        work = os.path.join(work_root, cell, corner_name)
        vals, st = run_point(walks, cell, corner, run, work)
        for entry, v in vals.items():
            out.setdefault(entry, []).extend(v)
        for entry, v in st.items():
            static.setdefault(entry, []).extend(v)
    return out, static


def compare_walks(cells, corners, jobs, lim):
    """--compare-walks: the full walk at CAP_POINT of each cell without a three-state output,
    entered by steps of the way and chained, each with the cell's power-up walks (as the
    check merges them), at each corner: the largest difference of any value (either end of
    its band over histories) as a fraction of its allowed difference.
    Returns [(cell, corner, fraction, entry, value entered by the way, value chained)]."""
    run = dict(slew=CAP_POINT[0], load=CAP_POINT[1], loaded=None, what={"tables", "cap", "hidden"}, switches=True,
               walk="full")
    todo = []
    for cell in cells:
        w = {False: walks_of(cell, os.path.join(WORK, cell, "model"), chained=False)}
        if w[False]["full"].zouts:
            continue
        w[True] = walks_of(cell, os.path.join(WORK, cell, "model"), chained=True)
        todo += [(cell, corner, w) for corner in corners]

    def one(cell, corner, w):
        corner_d = func.corner_by_name(corner)
        vals = {c: run_point(w[c], cell, corner_d, run, os.path.join(WORK, cell, corner, "chained" if c else "way"))[0]
                for c in (False, True)}
        for key in sorted(w[False]):                   # the power-up walks: one run, both sides
            if key.startswith("full@"):
                pu = run_point(w[False], cell, corner_d, dict(run, walk=key), os.path.join(WORK, cell, corner, "way"))[0]
                for c in (False, True):
                    for entry, v in pu.items():
                        vals[c].setdefault(entry, []).extend(v)
        return (cell, corner) + walks_difference(vals[False], vals[True], lim)
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda a: one(*a), todo))


def walks_difference(way, chained, lim):
    """--compare-walks of one cell and corner: way, chained = {entry: [(value, state), ...]}
    of the two walks. (fraction, entry, the band's hi entered by the way, chained): the
    largest difference of any value (either end of its band over histories) as a fraction
    of its allowed difference (libindep.rel_<unit> of the way's hi or libindep.floor_<unit>,
    whichever is larger); infinite for an entry one walk lacks (values None)."""
    big = (0.0, None, None, None)
    for entry in sorted(set(way) | set(chained)):
        if entry not in way or entry not in chained:
            return float("inf"), entry, None, None
        lo0, _, hi0, _ = worst(way[entry])
        lo1, _, hi1, _ = worst(chained[entry])
        u = unit_of(entry)
        frac = max(abs(hi1 - hi0), abs(lo1 - lo0)) / max(lim[f"rel_{u}"] * abs(hi0), lim[f"floor_{u}"])
        if frac > big[0]:
            big = (frac, entry, hi0, hi1)
    return big


def history_note(cell, frac):
    """--compare-walks: where a cell belongs, by its largest difference frac (walks_difference):
    in HISTORY_FREE below libindep.history_frac, else not; the note says so and whether the
    list disagrees."""
    free = frac < HISTORY_FRAC
    return (f"{'in' if cell in HISTORY_FREE else 'not in'} HISTORY_FREE"
            + ("" if free == (cell in HISTORY_FREE) else f" (it should {'' if free else 'not '}be)"))


def save(out, corner, cell, values, static):
    """DIR/<corner>/<cell>.json: values {entry: [[value, state], ...]} (what the judge reads)
    and static {entry: [[energy, state], ...]}: the static supply energy taken off each
    energy (the new state's static current over the window; information, not judged)."""
    d = os.path.join(out, corner)
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, cell + ".json")
    with open(path + ".tmp", "w") as f:
        json.dump({"cell": cell, "corner": corner,
                   "values": {k: [[v, s] for v, s in vals] for k, vals in sorted(values.items())},
                   "static": {k: [[v, s] for v, s in vals] for k, vals in sorted(static.items())}}, f, indent=0)
    os.replace(path + ".tmp", path)


def load_stored(src, corner, cell):
    path = os.path.join(src, corner, cell + ".json")
    if not os.path.exists(path):
        raise kit.CheckError(f"no stored measurements {kit.shown(path)} (run checks/libindep.py --out first)")
    with open(path) as f:
        d = json.load(f)
    return {k: [(v, s) for v, s in vals] for k, vals in d["values"].items()}


def cells_default():
    return [e["name"] for e in kit.read_cell_list() if e["shipped"] and e["kind"] in ("logic", "storage")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", action="append")
    ap.add_argument("--cell", action="append")
    ap.add_argument("--lib", action="append", help="a Liberty file (its corner from its library name)")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--from", dest="src")
    ap.add_argument("--compare-walks", action="store_true",
                    help="measure the full walks at CAP_POINT entered by steps of the way and chained; no verdict")
    a = ap.parse_args()
    try:
        lim = limits()
        libs = {}
        for p in a.lib or []:
            libs[liberty.corner_of(liberty.load(p))] = os.path.abspath(p)
        corners = a.corner or (sorted(libs, key=[c["name"] for c in kit.read_corners()].index) if libs
                               else [c["name"] for c in kit.read_corners()])
        for c in corners:
            func.corner_by_name(c)
            libs.setdefault(c, os.path.join(kit.ROOT, "lib", f"{liberty.LIBNAME}_{c}.lib"))
        cells = a.cell or cells_default()
        for c in cells:
            e = kit.cell_entry(c)
            if e["kind"] not in ("logic", "storage"):
                raise kit.CheckError(f"{c} is of kind {e['kind']}: the bench measures cells of kind logic or storage")
        if a.compare_walks:
            for cell, c, frac, entry, v0, v1 in compare_walks(cells, corners, a.jobs, lim):
                u = unit_of(entry) if entry else "ns"
                print(f"libindep walks {cell} {c}: largest difference {frac:.2f} of the allowed"
                      + (f" at {entry}: entered by the way {fmt_value(v0, u)}, chained {fmt_value(v1, u)}" if entry else "")
                      + f"; {history_note(cell, frac)}",
                      flush=True)
            sys.exit(0)
        committed = {}
        for c in corners:
            corner, nums = committed_numbers(libs[c], cells, points_of(c))
            if corner != c:
                raise kit.CheckError(f"{kit.shown(libs[c])} is the Liberty of corner {corner}, not {c}")
            committed.update(nums)
        measured = {}
        if a.src:
            for c in corners:
                for cell in cells:
                    for entry, vals in load_stored(a.src, c, cell).items():
                        measured[(cell, c, entry)] = vals
        else:
            walks = {cell: walks_of(cell, os.path.join(WORK, cell, "model")) for cell in cells}
            jobs = [(cell, c) for c in corners for cell in cells]
            with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                futs = {ex.submit(measure_cell, cell, c, walks[cell], WORK): (cell, c) for cell, c in jobs}
                for fu in cf.as_completed(futs):
                    cell, c = futs[fu]
                    vals, static = fu.result()
                    save(a.out, c, cell, vals, static)
                    for entry, v in vals.items():
                        measured[(cell, c, entry)] = v
        fails = judge(committed, measured, lim)
        dev = deviations(committed, measured, lim)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    bykey = {}
    for f in fails:
        bykey.setdefault((f["cell"], f["corner"], kind_of(f["entry"])), []).append(f)
    for c in corners:
        for cell in cells:
            for kind in KINDS:
                k = (cell, c, kind)
                bad = bykey.get(k, [])
                if k not in dev and not bad:
                    continue
                head = f"libindep {cell} {c} {kind}:"
                if k in dev:
                    frac, rel, entry, lv, (lo, hi), n = dev[k]
                    u = unit_of(entry)
                    r = f"{rel * 100:+.2f} %" if rel is not None else "-"
                    iv = fmt_value(hi, u) if lo == hi else f"{fmt_value(lo, u)} to {fmt_value(hi, u)} (histories)"
                    head += (f" {n} values, largest deviation {r} ({frac:.2f} of the allowed) at {entry}: "
                             f"Liberty {fmt_value(lv, u)}, independent {iv}")
                print(head + (f"; {len(bad)} disagree" if bad else "; all agree"), flush=True)
                for f in bad:
                    print("  " + failure_text(f), flush=True)
    n = len(set(committed) | set(measured))
    print(f"libindep: {len(cells)} cells x {len(corners)} corners: {n} values, {len(fails)} disagree "
          f"(limits: " + ", ".join(f"{u} {lim['rel_' + u] * 100:g} % or {lim['floor_' + u]:g}" for u in UNITS) + ")")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
