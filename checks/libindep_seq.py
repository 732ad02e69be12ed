#!/usr/bin/env python3
"""The Liberty's setup/hold, minimum pulse widths and leakage against a bench of their own:
decks, searches and measurements written apart from the characteriser (bench/char/sim.py,
char.py, cellspec.py and checks/libchar.py are not used), on the extracted netlists
build/pex/<cell>.spice, to the conventions bench/char/README.md (Choices) states.

    libindep_seq.py [--corner tt] [--cell C ...] [--lib FILE] [--jobs N] [--out DIR]
                    [--from DIR] [--kind setup|pulse|leakage ...]

What is measured (the cells' behaviour from their Verilog models, explored by
bench/func.py's cover walk; pins that move as one move together in every run):
  setup/hold     every storage cell (kind storage in cells/cells.list): each data edge
                 against the active clock edge (flip-flop) or the closing edge of the enable
                 (latch), data and clock slews C_SLEW (the table point the Liberty indexes
                 with them: [1][1] of the 5 x 5 tables), by a bisection of the data-to-clock
                 offset (50 % to 50 %) down to STEP_RES, reporting the passing end, in every
                 state of the model from which that data edge decides Q:
                   flip-flop: the state before the data edge and the clock edge, Q changing;
                     pass = Q ends within 10 % of VDD of the captured value and clock-to-Q
                     (clock 50 % to Q's last 50 % crossing into that value) is at most
                     PUSHOUT x its value with the data FAR from the clock;
                   latch setup: the enable open, the data flips and the enable closes; pass =
                     Q ends at the new data and data-to-Q at most PUSHOUT x its value with
                     the data FAR before the closing edge;
                   latch hold: the enable closes, then the data flips; pass = Q ends at the
                     old data and never crosses 50 % after the closing edge.
                 The worst (largest) value over the states is the independent figure.
                 PUSHOUT (libindep_seq.pushout) and the 10 % of VDD within which an output
                 is at a level (libindep_seq.rail) come from tech/spec.tsv.
  pulse width    every clock pin of every storage cell: a pulse of the clock (a latch: of its
                 open level; a flip-flop: high and low) of slew MPW_SLEW, 50 % to 50 %, the
                 narrowest that completes a capture changing Q (Q ends within 10 % of VDD of
                 the new value), by bisection to STEP_RES, the worst over every state and
                 both captured values.
  leakage        every leakage_power `when` state of every shipped cell: VDD x the supply
                 current of the DC state, on the DC netlist of the extraction (wire
                 resistors merged, wire capacitors left out; written here, dc_netlist).
                 Cells whose outputs are functions of the inputs: an operating point per
                 input state. State-holding cells: the model's path to the state written by
                 a transient and held HOLD after its last vector, then an operating point
                 from every net's voltage at its end (.nodeset); its figure when its outputs
                 sit at the model's levels ('op'); else the same operating point, the
                 output floating at its leakage balance ('float').
Each output carries LOAD (light) in the searches and the leakage runs.

Verdict (judge): each Liberty value against the independent one within the limits of
tech/spec.tsv (libindep_seq.*): searches within search_ns + search_rel x |value|, leakage
within leak_pw + leak_rel x |value|; an entry that one side has and the other lacks
disagrees. One line per cell and kind, every disagreement named (cell, corner, pin, entry,
Liberty value, independent value, state), a closing count; exit 1 on any disagreement, 2 on
an error. --out DIR (default build/check/libindep_seq/results) keeps the raw per-state
results, DIR/<corner>/<cell>.json; --from DIR judges stored results again without
simulating. Decks run in build/check/libindep_seq/work/<corner>/<cell>/<job>.

Not judged here: the other points of the constraint tables, cell_leakage_power (derived),
the flip-flop states from which the capture leaves Q as it was (the pass test's clock-to-Q
needs Q to move). bench/func.py and liberty.py import bench/char/sim.py themselves; no
measuring code of it is used here.
Cost (tt, every shipped cell, `taskset -c 6,7 python3 checks/libindep_seq.py --jobs 2`,
2026-12-17): 528 ngspice runs, 126 s wall, 246 CPU-seconds; the searches of hvdff_rh1 and
hvdff_rh2 take about two thirds of it.
"""
import argparse
import collections
import concurrent.futures as cf
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "bench", "char"))
import kit  # noqa: E402
import func  # noqa: E402   (bench/func.py: model ports, input variables, cover walk)
import spice  # noqa: E402  (bench/spice.py: run folders, the corner's model section)
import liberty  # noqa: E402  (bench/char/liberty.py: its reader only)

BASE = os.path.join(kit.ROOT, "build", "check", "libindep_seq")
OUT = os.path.join(BASE, "results")
KINDS = ("setup", "pulse", "leakage")
KIND_TEXT = {"setup": "setup/hold", "pulse": "pulse width", "leakage": "leakage"}

# Conventions (bench/char/README.md, Choices): what each number means.
C_SLEW = 0.15          # ns, data and clock slew of the setup/hold point judged
MPW_SLEW = 0.15        # ns, clock slew of the pulse-width search
FAR = 4.0              # ns, data this far from the clock edge: the reference run
PUSHOUT = kit.spec("libindep_seq.pushout")  # clock-to-Q (latch: data-to-Q) may grow by 10 % at most
STEP_RES = 0.002       # ns, the bisection ends when its interval is at most this
RAIL = kit.spec("libindep_seq.rail")        # of VDD: an output "ends at" a level within this of its rail
LOAD = 0.012e-12       # F, on every output (light: the Liberty's own light load)
HOLD = 2e-6            # s, a state-holding cell's state held this long after its write

# Deck choices of this bench (not conventions): each vector of the path to a state lasts
# STEP (edges PATH_RAMP); the measured events start LEAD after the path; each run ends
# SETTLE after its last event, and "ends at" is read there. A capture near a boundary can
# complete slowly: hvdff_rh1's low pulse capturing a 1 at tt needed 0.666 ns when read 3 ns
# after the pulse, 0.644 ns at 8 ns and 0.640 ns at 20 ns (the boundary moves about as
# exp(-t / 2.6 ns): less than 0.1 ps beyond 20 ns), so SETTLE is 20 ns. Transients:
# trapezoidal integration, reltol 1e-4, steps of at most TMAX (clock-to-Q of hvdff_tg and
# hvdff_rh1 within 0.5 ps from 5 to 200 ps of TMAX; trapezoidal at reltol 1e-3 was 4 ps off).
# Operating points at ngspice's default tolerances (see leak_held).
STEP = 3e-9
PATH_RAMP = 0.1e-9
LEAD = 1e-9
SETTLE = 20e-9
TMAX = 200e-12
OPTIONS = ".option reltol=1e-4"


# ------------------------------------------------------------------ the verdict (pure)
def limits(path=None):
    """The limits of the verdict, from tech/spec.tsv (libindep_seq.*)."""
    return {n: kit.spec(f"libindep_seq.{n}", path) for n in ("search_ns", "search_rel", "leak_pw", "leak_rel")}


def key_kind(key):
    """The kind of a value key: 'setup' (constraint/...), 'pulse' (mpw/...), 'leakage' (leak/...)."""
    return {"constraint": "setup", "mpw": "pulse", "leak": "leakage"}[key.split("/")[0]]


def tolerance(key, value, lim):
    """How far a Liberty value may lie from the independent value of the key."""
    if key_kind(key) == "leakage":
        return lim["leak_pw"] + lim["leak_rel"] * abs(value)
    return lim["search_ns"] + lim["search_rel"] * abs(value)


def worst(states):
    """The worst (largest) of [(state, value)]: (state, value)."""
    best = None
    for s, v in states:
        if best is None or v > best[1]:
            best = (s, v)
    return best


def judge(committed, measured, lim):
    """committed: {key: Liberty value}; measured: {key: [(state text, independent value)]}
    (every state the bench measured for the key); lim: limits(). The independent figure of
    a key is the worst (largest) over its states. Returns the failures, in key order:
    [{key, lib, indep, state, tol, why}] (lib or indep None where that side lacks the key)."""
    bad = []
    for key in sorted(set(committed) | set(measured)):
        lib = committed.get(key)
        if key not in measured or not measured[key]:
            bad.append(dict(key=key, lib=lib, indep=None, state=None, tol=None,
                            why="in the Liberty, not measured by the independent bench"))
            continue
        state, got = worst(measured[key])
        if lib is None:
            bad.append(dict(key=key, lib=None, indep=got, state=state, tol=None,
                            why="measured by the independent bench, not in the Liberty"))
            continue
        tol = tolerance(key, got, lim)
        if not abs(lib - got) <= tol:
            bad.append(dict(key=key, lib=lib, indep=got, state=state, tol=tol, why="beyond the limit"))
    return bad


def deviation(committed, measured):
    """(largest |Liberty - independent|, its key) over the keys both sides have."""
    out = (0.0, None)
    for key in committed:
        if measured.get(key):
            d = abs(committed[key] - worst(measured[key])[1])
            if d > out[0] or out[1] is None:
                out = (d, key)
    return out


def unit(key):
    return "pW" if key_kind(key) == "leakage" else "ns"


def entry_text(key):
    """The entry as the Liberty names it: (pin, entry text)."""
    t = key.split("/")
    if t[0] == "constraint":
        return t[1], f"{t[3]} (related {t[2]}) {t[4]}_constraint[1][1]"
    if t[0] == "mpw":
        return t[1], f"min_pulse_width_{t[2]}"
    return "-", f"leakage_power when \"{key[len('leak/'):]}\""


def failure_text(cell, corner, f):
    pin, entry = entry_text(f["key"])
    u = unit(f["key"])
    lib = "none" if f["lib"] is None else f"{f['lib']:g} {u}"
    ind = "none" if f["indep"] is None else f"{f['indep']:.5g} {u}"
    lim = f" (limit {f['tol']:.3g} {u})" if f["tol"] is not None else ""
    state = f", state {f['state']}" if f["state"] else ""
    return f"DISAGREE {cell} {corner} pin {pin} {entry}: Liberty {lib}, independent {ind}{state}: {f['why']}{lim}"


# ------------------------------------------------------------------ the Liberty's values
def when_key(text, order):
    """leak/<when> with the terms of a `when` text in `order` (pins listed there first)."""
    terms = {}
    for t in [x.strip() for x in text.split("&") if x.strip()]:
        neg = t.startswith("!")
        terms[t.lstrip("!").strip()] = 0 if neg else 1
    names = [p for p in order if p in terms] + sorted(p for p in terms if p not in order)
    return "leak/" + " & ".join(p if terms[p] else "!" + p for p in names)


def lib_values(lib, cell, order):
    """{key: value} of one cell of a parsed Liberty: each setup/hold table at its (C_SLEW,
    C_SLEW) point (found in its template's indices), each min_pulse_width, each
    leakage_power by its `when` (terms in `order`). Keys: constraint/<pin>/<related>/
    <setup|hold>_<rising|falling>/<rise|fall>, mpw/<pin>/<high|low>, leak/<when>."""
    temps = {}
    for g in liberty.groups(lib[2], "lu_table_template"):
        idx = {it[0]: liberty.nums(it[1]) for it in g[2] if len(it) == 2 and isinstance(it[1], list)}
        temps[liberty.unq(g[1][0])] = idx
    cells = [g for g in liberty.groups(lib[2], "cell") if liberty.unq(g[1][0]) == cell]
    if not cells:
        raise kit.CheckError(f"Liberty: no cell {cell}")
    cg = cells[0]
    out = {}
    for lp in liberty.groups(cg[2], "leakage_power"):
        a = liberty.attrs(lp[2])
        if "when" in a:
            out[when_key(a["when"], order)] = float(a["value"])
    for pg in liberty.groups(cg[2], "pin"):
        pin = liberty.unq(pg[1][0])
        pa = liberty.attrs(pg[2])
        for lv in ("high", "low"):
            if f"min_pulse_width_{lv}" in pa:
                out[f"mpw/{pin}/{lv}"] = float(pa[f"min_pulse_width_{lv}"])
        for tg in liberty.groups(pg[2], "timing"):
            ta = liberty.attrs(tg[2])
            typ = ta.get("timing_type", "")
            if not re.match(r"(setup|hold)_(rising|falling)$", typ):
                continue
            for item in tg[2]:
                if len(item) != 3 or item[0] not in ("rise_constraint", "fall_constraint"):
                    continue
                tmpl = temps.get(liberty.unq(item[1][0])) if item[1] else None
                vals = [x for x in item[2] if x[0] == "values"]
                if tmpl is None or not vals:
                    raise kit.CheckError(f"Liberty: {cell} {pin} {typ}: table without template or values")
                i = index_of(tmpl["index_1"], C_SLEW, cell)
                j = index_of(tmpl["index_2"], C_SLEW, cell)
                rows = liberty.nums(vals[0][1])
                rows = rows if isinstance(rows[0], list) else [rows]
                out[f"constraint/{pin}/{ta['related_pin']}/{typ}/{item[0].split('_')[0]}"] = rows[i][j]
    return out


def index_of(ix, x, cell):
    for k, v in enumerate(ix):
        if abs(v - x) < 1e-9:
            return k
    raise kit.CheckError(f"Liberty: {cell}: no {x} ns in the constraint index {ix}")


# ------------------------------------------------------------------ the model's states
class Model:
    """A cell's Verilog model as a graph: node = (input-variable vector, output values),
    edges = one variable flipped (from bench/func.py's cover walk, which takes every flip
    from every reachable node); the path to a node is its shortest from power-up."""

    def __init__(self, cell, work):
        self.cell = cell
        self.ins, self.outs = func.model_ports(cell)
        self.vars = func.variables(self.ins)
        os.makedirs(work, exist_ok=True)
        seq, exp, _ = func.cover_walk(cell, self.ins, self.outs, self.vars, work)
        st = [tuple(e[o] for o in self.outs) for e in exp]
        self.next = {}
        for k in range(len(seq) - 1):
            b = (seq[k] ^ seq[k + 1]).bit_length() - 1
            self.next[((seq[k], st[k]), b)] = (seq[k + 1], st[k + 1])
        start = (seq[0], st[0])
        self.paths = {start: [seq[0]]}
        queue = [start]
        while queue:
            nxt = []
            for n in queue:
                for b in range(len(self.vars)):
                    m = self.next.get((n, b))
                    if m is not None and m not in self.paths:
                        self.paths[m] = self.paths[n] + [m[0]]
                        nxt.append(m)
            queue = nxt
        self.nodes = sorted(self.paths, key=lambda n: (len(self.paths[n]), n))

    def known(self):
        return [n for n in self.nodes if all(s in "01z" for s in n[1])]

    def bit(self, vec, b):
        return (vec >> b) & 1

    def pins(self, vec):
        return func.pin_vectors(self.ins, self.vars, [vec])[0]

    def var_pins(self, b):
        """[(pin, inverted)] of variable b."""
        p, pn, follow = self.vars[b]
        return [(p, False)] + ([(pn, True)] if pn else []) + list(follow)

    def go(self, n, *flips):
        for b in flips:
            n = self.next.get((n, b))
            if n is None:
                return None
        return n

    def state_text(self, n):
        pins = self.pins(n[0])
        return " ".join([f"{p}={pins[p]}" for p in self.ins] + [f"{o}={s}" for o, s in zip(self.outs, n[1])])

    def holding(self):
        """Outputs that are not functions of the inputs (two known nodes with one input
        vector and different levels)."""
        out = []
        for i, o in enumerate(self.outs):
            seen = {}
            for v, s in self.known():
                if seen.setdefault(v, s[i]) != s[i]:
                    out.append(o)
                    break
        return out


def sequential(m):
    """What the model of a storage cell is: {'type': 'ff', 'clock': b, 'active': level after
    the active edge, 'data': [b]} or {'type': 'latch', 'enable': b, 'open': level, 'data': d,
    'inv': 0|1}; one output, two or more variables."""
    if len(m.outs) != 1:
        raise kit.CheckError(f"{m.cell}: storage cell with {len(m.outs)} outputs; this bench wants one")
    changes = []
    for (n, b), n2 in m.next.items():
        if n[1][0] in "01" and n2[1][0] in "01" and n[1][0] != n2[1][0]:
            changes.append((n, b, n2))
    if not changes:
        raise kit.CheckError(f"{m.cell}: the model's output never changes")
    movers = {b for _, b, _ in changes}
    if len(movers) == 1:
        c = movers.pop()
        edges = {m.bit(n2[0], c) for _, _, n2 in changes}
        if len(edges) != 1:
            raise kit.CheckError(f"{m.cell}: output changes on both edges of {m.vars[c][0]}")
        return {"type": "ff", "clock": c, "active": edges.pop(), "data": [b for b in range(len(m.vars)) if b != c]}
    for d in movers:
        follows = {int(n2[1][0]) ^ m.bit(n2[0], d) for n, b, n2 in changes if b == d}
        others = [b for b in range(len(m.vars)) if b != d]
        if len(follows) == 1 and len(others) == 1:
            e = others[0]
            opens = {m.bit(n[0], e) for n, b, _ in changes if b == d}
            if len(opens) == 1:
                return {"type": "latch", "enable": e, "open": opens.pop(), "data": d, "inv": follows.pop()}
    raise kit.CheckError(f"{m.cell}: the model is neither a flip-flop nor a latch this bench knows")


def search_plan(m, sq):
    """The searches of a storage cell: [dict(kind, name, node, path, ..., keys)], one per state;
    keys name every Liberty entry the search's value stands for."""
    plan = []
    q = lambda n: int(n[1][0])  # noqa: E731
    if sq["type"] == "ff":
        c = sq["clock"]
        c_pins = m.var_pins(c)
        edge_of = lambda inv: "rising" if (sq["active"] ^ inv) else "falling"  # noqa: E731
        for d in sq["data"]:
            for kind in ("setup", "hold"):
                for dv0 in (0, 1):
                    for n in m.known():
                        if m.bit(n[0], d) != dv0 or m.bit(n[0], c) == sq["active"]:
                            continue
                        if kind == "setup":
                            end, other = m.go(n, d, c), m.go(n, c)
                        else:
                            end, other = m.go(n, c), m.go(n, d, c)
                        if end is None or other is None or end[1][0] not in "01" or other[1][0] not in "01":
                            continue
                        if q(end) == q(n) or q(other) == q(end):
                            continue      # Q must change, and the data edge must decide it
                        keys = [f"constraint/{dp}/{cp}/{kind}_{edge_of(ci)}/{'rise' if (1 - dv0) ^ di else 'fall'}"
                                for dp, di in m.var_pins(d) for cp, ci in c_pins]
                        plan.append(dict(kind=kind, type="ff", node=n, data=d, clock=c, d_new=1 - dv0,
                                         c_new=sq["active"], q_new=q(end), keys=keys))
        for level in (1, 0):
            plan += pulse_plan(m, c, level, q)
    else:
        e, d = sq["enable"], sq["data"]
        e_pins = m.var_pins(e)
        close = 1 - sq["open"]
        edge_of = lambda inv: "rising" if (close ^ inv) else "falling"  # noqa: E731
        for kind in ("setup", "hold"):
            for dv0 in (0, 1):
                for n in m.known():
                    if m.bit(n[0], d) != dv0 or m.bit(n[0], e) != sq["open"]:
                        continue
                    keys = [f"constraint/{dp}/{cp}/{kind}_{edge_of(ci)}/{'rise' if (1 - dv0) ^ di else 'fall'}"
                            for dp, di in m.var_pins(d) for cp, ci in e_pins]
                    q_new = ((1 - dv0) if kind == "setup" else dv0) ^ sq["inv"]
                    plan.append(dict(kind=kind, type="latch", node=n, data=d, clock=e, d_new=1 - dv0,
                                     c_new=close, q_new=q_new, keys=keys))
        plan += pulse_plan(m, e, sq["open"], q)
    for p in plan:
        p["path"] = m.paths[p["node"]]
        p["state"] = m.state_text(p["node"])
    return plan


def pulse_plan(m, c, level, q):
    """Pulse-width searches of variable c at `level` (of its primary pin): every known state
    at the other level where the pulse (there and back) changes Q."""
    out = []
    for n in m.known():
        if m.bit(n[0], c) == level:
            continue
        mid, end = m.go(n, c), m.go(n, c, c)
        if mid is None or end is None or end[1][0] not in "01" or n[1][0] not in "01" or q(end) == q(n):
            continue
        keys = [f"mpw/{p}/{'high' if level ^ inv else 'low'}" for p, inv in m.var_pins(c)]
        out.append(dict(kind="pulse", node=n, clock=c, level=level, q_new=q(end), keys=keys))
    return out


def leak_plan(m):
    """Leakage states of a cell: [dict(key, node or None, pins)]: every input vector (an
    operating point each) when every output is a function of the inputs, else every known
    reachable (vector, state), the `when` over the inputs and the holding outputs."""
    hold = m.holding()
    order = m.ins + m.outs
    out = []
    if not hold:
        for v in range(1 << len(m.vars)):
            pins = m.pins(v)
            when = " & ".join(p if pins[p] else "!" + p for p in m.ins)
            out.append(dict(key=when_key(when, order), node=None, vec=v, pins=pins))
        return out
    seen = set()
    for n in m.known():
        pins = m.pins(n[0])
        levels = dict(zip(m.outs, n[1]))
        if any(levels[o] not in "01" for o in hold):
            continue
        when = " & ".join([p if pins[p] else "!" + p for p in m.ins] +
                          [o if levels[o] == "1" else "!" + o for o in hold])
        key = when_key(when, order)
        if key in seen:
            continue
        seen.add(key)
        out.append(dict(key=key, node=n, vec=n[0], pins=pins, path=m.paths[n], levels=levels,
                        state=m.state_text(n)))
    return out


# ------------------------------------------------------------------ netlists and runs
def netlist(cell):
    path, sub = func.default_netlist(cell)
    return path, sub, func.subckt_ports(path, sub)


def dc_netlist(cell, folder):
    """The DC netlist of the extraction: nets joined by resistors merged into one (named by
    the port among them, else by the extracted name before its first '.'), capacitors left
    out, the devices as extracted, sorted. Returns (path, subckt, ports, internal nets)."""
    path, sub, ports = netlist(cell)
    text = open(path).read().replace("\n+", " ")
    up = {}

    def top(n):
        up.setdefault(n, n)
        while up[n] != n:
            up[n] = up[up[n]]
            n = up[n]
        return n
    devices, inside = [], False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == sub
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        head = t[0][0].upper()
        if head == "R":
            a, b = top(t[1]), top(t[2])
            if a != b:
                up[a] = b
        elif head == "C":
            continue
        elif head == "X":
            devices.append(t)
        else:
            raise kit.CheckError(f"{path}: element this bench does not know: {line.strip()}")
    groups = collections.defaultdict(set)
    for d in devices:
        for n in d[1:5]:
            top(n)
    for p in ports:
        top(p)
    for n in list(up):
        groups[top(n)].add(n)
    name = {}
    for g in groups.values():
        named = [n for n in g if n in ports]
        if len(named) > 1:
            raise kit.CheckError(f"{path}: ports {sorted(named)} joined by resistors")
        label = named[0] if named else sorted({n.split(".")[0] for n in g})[0]
        for n in g:
            name[n] = label
    inner = sorted(set(name.values()) - set(ports))
    lines = sorted(" ".join([name[n] for n in d[1:5]] + d[5:]) for d in devices)
    body = [f"* DC netlist of {kit.shown(path)} (checks/libindep_seq.py)", f".subckt {sub} {' '.join(ports)}"]
    body += [f"XM{k} {ln}" for k, ln in enumerate(lines)] + [f".ends {sub}", ""]
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, f"{cell}.dc.spice")
    tmp = f"{out}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(body))
    os.replace(tmp, out)
    return out, sub, ports, inner


def ngspice(deck_path, text):
    """Write and run one deck in its folder; returns ngspice's output. Every failure is an
    error naming the deck (never a verdict)."""
    with open(deck_path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=os.path.dirname(deck_path),
                       env=dict(os.environ, PDK="ihp-sg13g2"), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    with open(deck_path[:-3] + ".log", "w") as f:
        f.write(p.stdout)
    if p.returncode != 0 or re.search(r"^\s*Error|fatal|timestep too small", p.stdout, re.M | re.I) \
            or "LIBINDEP END" not in p.stdout:
        tail = " | ".join(p.stdout.strip().splitlines()[-3:])
        raise kit.CheckError(f"ngspice failed on {kit.shown(deck_path)}: {tail}")
    return p.stdout


def printed(out, tag):
    """{name: value} of the lines '<tag> name value' ngspice echoed."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(rf"^{tag} (\S+) ([-+0-9.eE]+)\s*$", out, re.M)}


class Bench:
    """Decks of one cell at one corner: the path to a state, then timed edges of variables."""

    def __init__(self, cell, corner, m, work):
        self.cell, self.c, self.m = cell, corner, m
        self.vdd = corner["vdd"]
        self.net, self.sub, self.ports = netlist(cell)
        need = set(m.ins + m.outs + ["VDD", "VSS"])
        if set(self.ports) != need:
            raise kit.CheckError(f"{kit.shown(self.net)}: ports {self.ports} are not the model's pins + VDD VSS")
        self.work = spice.prepare_dir(work)
        self.runs = 0

    def head(self, title, net=None):
        return [f"* {self.cell} {self.c['name']}: {title} (checks/libindep_seq.py)", spice.corner_lib(self.c).rstrip(),
                f".include {net or self.net}", f"Vdd VDD 0 {self.vdd:g}", "Vss VSS 0 0",
                f"XDUT {' '.join(self.ports)} {self.sub}"] + [f"CL_{o} {o} 0 {LOAD:g}" for o in self.m.outs]

    def sources(self, path, events=()):
        """PWL sources of every input: the path's vectors, one per STEP from 0 (edges of
        PATH_RAMP), then events [(variable, 50 % time s, slew ns, new level of its primary)],
        every pin of the variable with it."""
        m = self.m
        vecs = [m.pins(v) for v in path]
        lines = []
        for p in m.ins:
            lvl = vecs[0][p]
            pts = [(0.0, lvl)]
            for k in range(1, len(vecs)):
                if vecs[k][p] != lvl:
                    pts += [(k * STEP, lvl), (k * STEP + PATH_RAMP, vecs[k][p])]
                    lvl = vecs[k][p]
            for b, t50, slew, new in sorted(events, key=lambda e: e[1]):
                for q, inv in m.var_pins(b):
                    if q != p:
                        continue
                    to = new ^ inv
                    if to == lvl:
                        raise kit.CheckError(f"{self.cell}: event moves {p} to the level it is at")
                    r = slew * 1e-9 / 0.8
                    if t50 - r / 2 <= pts[-1][0]:
                        raise kit.CheckError(f"{self.cell}: events of {p} overlap")
                    pts += [(t50 - r / 2, lvl), (t50 + r / 2, to)]
                    lvl = to
            lines.append(f"V{p} {p} 0 PWL(" + " ".join(f"{t:.9g} {v * self.vdd:g}" for t, v in pts) + ")")
        return lines

    def ready(self, path):
        """Time the path's last vector has settled for: the first event comes LEAD later."""
        return len(path) * STEP + LEAD

    def transient(self, tag, path, events, tstop, probes):
        """One transient; {probe: (times, values)} of the probed node voltages."""
        L = self.head(tag) + self.sources(path, events) + [OPTIONS, ".control", "set wr_singlescale",
                                                           f"tran 1p {tstop:.9g} 0 {TMAX:g}",
                                                           "wrdata wave.txt " + " ".join(f"v({p})" for p in probes),
                                                           "echo LIBINDEP END", ".endc", ".end", ""]
        deck = os.path.join(self.work, "run.sp")
        wave = os.path.join(self.work, "wave.txt")
        if os.path.exists(wave):
            os.remove(wave)
        ngspice(deck, "\n".join(L))
        self.runs += 1
        cols = [[] for _ in range(len(probes) + 1)]
        with open(wave) as f:
            for line in f:
                t = line.split()
                if len(t) == len(probes) + 1:
                    try:
                        row = [float(x) for x in t]
                    except ValueError:
                        continue
                    for i, x in enumerate(row):
                        cols[i].append(x)
        if len(cols[0]) < 2:
            raise kit.CheckError(f"{kit.shown(deck)}: no waveform written")
        return {p: (cols[0], cols[i + 1]) for i, p in enumerate(probes)}


def crossings(wave, level, after):
    """[(time, direction +1/-1)] of the 50 %-style crossings of `level` after time `after`
    (linear between the samples)."""
    t, v = wave
    out = []
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            x = t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b)) if a != b else t[k]
            if x > after:
                out.append((x, 1 if b >= 0 else -1))
    return out


def ends_at(wave, level, vdd):
    """The waveform ends at level 1 (0): its last value lies within RAIL x VDD of VDD (of 0) or beyond."""
    v = wave[1][-1]
    return v >= (1 - RAIL) * vdd if level else v <= RAIL * vdd


def at_level(v, lv, vdd):
    """An operating point's output v (V) sits at the model's level lv: within RAIL x VDD of
    its rail, either side; a level other than '0' and '1' is taken as met."""
    return lv not in "01" or abs(v - (vdd if lv == "1" else 0.0)) <= RAIL * vdd


def in_time(dl, ref):
    """A capture's delay dl (s, None when Q did not end at its new value) passes against the
    delay ref of the reference run (the data FAR away): at most PUSHOUT x ref."""
    return dl is not None and dl <= PUSHOUT * ref


def event_times(kind, t0, toff):
    """(data 50 % time, clock 50 % time, the run's end) in s of a setup or hold run at offset
    toff (ns; setup = clock - data, hold = data - clock): the earlier event at t0, the later
    toff after it, the run ending SETTLE after the later."""
    x = toff * 1e-9
    if kind == "setup":
        td = t0 + max(0.0, -x)
        tc = td + x
    else:
        tc = t0 + max(0.0, -x)
        td = tc + x
    return td, tc, max(td, tc) + SETTLE


# ------------------------------------------------------------------ the searches
def bisect(test, lo, hi, hi_known=False):
    """Bisection between lo (taken to fail) and hi (must pass; hi_known: its run was made)
    down to STEP_RES: (the passing end, True when lo itself passed: the boundary lies at or
    below the search's lower end). An end is run only when the bisection never moved it."""
    lo0, hi0 = lo, hi
    while hi - lo > STEP_RES + 1e-12:
        mid = (lo + hi) / 2
        if test(mid):
            hi = mid
        else:
            lo = mid
    if hi == hi0 and not hi_known and not test(hi0):
        raise kit.CheckError(f"the search's passing end {hi0:g} ns fails")
    if lo == lo0 and test(lo0):
        return lo0, True
    return hi, False


def constraint_search(b, s):
    """Setup or hold of one state (a search_plan entry): (value ns, details)."""
    vdd, h = b.vdd, b.vdd / 2
    q = b.m.outs[0]
    d_pin, c_pin = b.m.vars[s["data"]][0], b.m.vars[s["clock"]][0]
    t0 = b.ready(s["path"])
    latch = s["type"] == "latch"
    kind = s["kind"]

    def run(toff):
        td, tc, tstop = event_times(kind, t0, toff)
        ev = [(s["data"], td, C_SLEW, s["d_new"]), (s["clock"], tc, C_SLEW, s["c_new"])]
        w = b.transient(f"{kind} of {d_pin} against {c_pin}, offset {toff:.6g} ns", s["path"], ev, tstop, [q])[q]
        return w, td, tc

    def delay(w, start):
        """Start (clock, latch setup: data) to Q's last 50 % crossing into q_new; None if Q
        does not end there."""
        if not ends_at(w, s["q_new"], vdd):
            return None
        xs = [t for t, dirn in crossings(w, h, start - 2e-9) if dirn == (1 if s["q_new"] else -1)]
        return (xs[-1] - start) if xs else None

    info = {}
    if latch and kind == "hold":
        def test(toff):
            w, td, tc = run(toff)
            return ends_at(w, s["q_new"], vdd) and not crossings(w, h, tc)
        ref = None
    else:
        w, td, tc = run(FAR)
        ref = delay(w, td if latch else tc)
        if ref is None:
            raise kit.CheckError(f"{b.cell}: {kind} of {d_pin}: no {'data' if latch else 'clock'}-to-Q with the "
                                 f"data {FAR:g} ns away (state {s['state']})")
        info["ref_ns"] = ref * 1e9

        def test(toff):
            w, td, tc = run(toff)
            dl = delay(w, td if latch else tc)
            return in_time(dl, ref)
    val, floor = bisect(test, -FAR, FAR, hi_known=ref is not None)
    info["floor"] = floor
    return val, info


def pulse_search(b, s):
    """Minimum pulse width of one state (a pulse_plan entry): (value ns, details)."""
    vdd = b.vdd
    q = b.m.outs[0]
    t1 = b.ready(s["path"])
    r = MPW_SLEW / 0.8

    def test(w):
        ev = [(s["clock"], t1, MPW_SLEW, s["level"]), (s["clock"], t1 + w * 1e-9, MPW_SLEW, 1 - s["level"])]
        wave = b.transient(f"pulse {'high' if s['level'] else 'low'} of {b.m.vars[s['clock']][0]}, {w:.6g} ns",
                           s["path"], ev, t1 + w * 1e-9 + SETTLE, [q])[q]
        return ends_at(wave, s["q_new"], vdd)
    # the narrowest pulse is as wide as its own ramp (it reaches the rail and turns back)
    val, floor = bisect(test, r + 1e-4, FAR)
    return val, {"floor": floor}


# ------------------------------------------------------------------ leakage
def leak_ops(b, dc, states):
    """Supply power (pW) of each input-only state by an operating point; one deck."""
    net, sub, ports, _ = dc
    L = [f"* {b.cell} {b.c['name']}: leakage by operating point (checks/libindep_seq.py)",
         spice.corner_lib(b.c).rstrip(), f".include {net}", f"Vdd VDD 0 {b.vdd:g}", "Vss VSS 0 0",
         f"XDUT {' '.join(ports)} {sub}"] + [f"V{p} {p} 0 DC 0" for p in b.m.ins] + \
        [f"CL_{o} {o} 0 {LOAD:g}" for o in b.m.outs] + [".control"]
    for k, st in enumerate(states):
        L += [f"alter V{p} dc = {st['pins'][p] * b.vdd:g}" for p in b.m.ins]
        L += ["op", f"let lk = -i(vdd) * {b.vdd:g}", f"echo \"LK s{k} $&lk\""]
    L += ["echo LIBINDEP END", ".endc", ".end", ""]
    got = printed(ngspice(os.path.join(b.work, "leak_op.sp"), "\n".join(L)), "LK")
    b.runs += 1
    out = []
    for k in range(len(states)):
        if f"s{k}" not in got:
            raise kit.CheckError(f"{b.cell}: leakage of state {k} not printed")
        out.append(got[f"s{k}"] * 1e12)
    return out


def leak_held(b, dc, st, k):
    """Supply power (pW) of a state-holding cell's state (a leak_plan entry): (pW, how, details).
    The transient writes the state on the DC netlist and holds it HOLD; the operating point
    starts from every net's voltage at its end. The operating point runs at ngspice's default
    tolerances: hvpplat holding 0 at tt (and hvdff_rh1/rh2, whose slave it is) has its weak
    node 3 at 1.05 V 2 us after the write and at 0.66 V in the DC state; from the transient's
    voltages Newton reaches that DC state at the default reltol (1e-3), while at reltol 1e-4
    it fails and gmin stepping ends in the other stored value (Q = 1). A transient of 100 s
    ends at that DC state (0.56 uA, node 3 at 0.66 V, Q still 0)."""
    net, sub, ports, inner = dc
    names = [p for p in ports if p not in ("VDD", "VSS")] + [f"xdut.{n}" for n in inner]
    path = st["path"]
    t_last = (len(path) - 1) * STEP
    tstop = t_last + PATH_RAMP + HOLD
    L = b.head(f"state {st['state']} written and held {HOLD * 1e6:g} us", net=net) + b.sources(path)
    L += [OPTIONS, ".control", f"tran 1n {tstop:.9g} 0 5n", "let nl = length(time) - 1"]
    L += [f"let nv{i} = v({n})[nl]\necho \"TR n{i} $&nv{i}\"" for i, n in enumerate(names)]
    L += ["echo LIBINDEP END", ".endc", ".end", ""]
    tr = printed(ngspice(os.path.join(b.work, f"leak_tran{k}.sp"), "\n".join(L)), "TR")
    last = b.m.pins(path[-1])
    L = [f"* {b.cell} {b.c['name']}: leakage of state {st['state']} by operating point (checks/libindep_seq.py)",
         spice.corner_lib(b.c).rstrip(), f".include {net}", f"Vdd VDD 0 {b.vdd:g}", "Vss VSS 0 0",
         f"XDUT {' '.join(ports)} {sub}"] + [f"V{p} {p} 0 DC {last[p] * b.vdd:g}" for p in b.m.ins]
    L += [f"CL_{o} {o} 0 {LOAD:g}" for o in b.m.outs]
    L += [f".nodeset v({n})={tr[f'n{i}']:.6g}" for i, n in enumerate(names)]
    L += [".control", "op", f"let lk = -i(vdd) * {b.vdd:g}", "echo \"OP lk $&lk\""]
    L += [f"let vo{i} = v({o})\necho \"OP o{i} $&vo{i}\"" for i, o in enumerate(b.m.outs)]
    L += ["echo LIBINDEP END", ".endc", ".end", ""]
    op = printed(ngspice(os.path.join(b.work, f"leak_op{k}.sp"), "\n".join(L)), "OP")
    b.runs += 2

    op_outs = [op[f"o{i}"] for i in range(len(b.m.outs))]
    tr_outs = [tr[f"n{names.index(o)}"] for o in b.m.outs]
    info = {"op_pw": op["lk"] * 1e12, "op_outs": op_outs, "tran_outs": tr_outs}
    if all(at_level(v, st["levels"][o], b.vdd) for v, o in zip(op_outs, b.m.outs)):
        return op["lk"] * 1e12, "op", info
    return op["lk"] * 1e12, "float", info


# ------------------------------------------------------------------ jobs
def jobs_of(cell, corner, kinds):
    """[(weight, name, function)] of one cell: each function returns [result rows]."""
    entry = kit.cell_entry(cell)
    if entry["kind"] not in ("logic", "storage"):
        return []
    cdir = os.path.join(BASE, "work", corner["name"], cell)
    m = Model(cell, os.path.join(cdir, "model"))
    jobs = []
    if entry["kind"] == "storage" and ({"setup", "pulse"} & set(kinds)):
        sq = sequential(m)
        for k, s in enumerate(search_plan(m, sq)):
            kind = "pulse" if s["kind"] == "pulse" else "setup"
            if kind not in kinds:
                continue
            name = f"{s['kind']}{k}"

            def job(s=s, name=name, kind=kind):
                b = Bench(cell, corner, m, os.path.join(cdir, name))
                val, info = (pulse_search if kind == "pulse" else constraint_search)(b, s)
                info.update(runs=b.runs, path=s["path"], q_new=s["q_new"])
                what = f"{s['kind']} {'data ' + ('rise' if s.get('d_new') else 'fall') if kind == 'setup' else ('high' if s['level'] else 'low')}"
                return [dict(kind=kind, keys=s["keys"], state=f"{s['state']} ({what}, Q -> {s['q_new']})",
                             value=val, info=info)]
            jobs.append((3 if kind == "setup" else 2, f"{cell} {name}", job))
    if "leakage" in kinds:
        states = leak_plan(m)
        dc = dc_netlist(cell, os.path.join(BASE, "dc", corner["name"]))
        if states and states[0]["node"] is None:
            def job():
                b = Bench(cell, corner, m, os.path.join(cdir, "leak"))
                vals = leak_ops(b, dc, states)
                return [dict(kind="leakage", keys=[st["key"]], state=st["key"][5:] + " (op)", value=v,
                             info={"how": "op", "runs": b.runs if k == 0 else 0})
                        for k, (st, v) in enumerate(zip(states, vals))]
            jobs.append((1, f"{cell} leakage", job))
        else:
            for k, st in enumerate(states):
                def job(st=st, k=k):
                    b = Bench(cell, corner, m, os.path.join(cdir, f"leak{k}"))
                    v, how, info = leak_held(b, dc, st, k)
                    info.update(how=how, runs=b.runs, path=st["path"])
                    return [dict(kind="leakage", keys=[st["key"]], state=f"{st['state']} ({how})", value=v, info=info)]
                jobs.append((1, f"{cell} leakage {k}", job))
    return jobs


def measured_of(rows, kinds):
    """{key: [(state, value)]} of result rows of the kinds."""
    out = collections.defaultdict(list)
    for r in rows:
        if r["kind"] in kinds:
            for k in r["keys"]:
                out[k].append((r["state"], r["value"]))
    return dict(out)


def results_path(out, corner, cell):
    return os.path.join(out, corner, cell + ".json")


def save(out, corner, cell, kinds, rows):
    path = results_path(out, corner, cell)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        json.dump({"cell": cell, "corner": corner, "kinds": sorted(kinds), "rows": rows}, f, indent=1)
    os.replace(path + ".tmp", path)


def load(src, corner, cell):
    path = results_path(src, corner, cell)
    if not os.path.exists(path):
        raise kit.CheckError(f"--from: no results {kit.shown(path)}")
    d = json.load(open(path))
    return d["kinds"], d["rows"]


def cells_for(kind, cells):
    """The cells a kind covers: setup and pulse the storage cells, leakage every logic and
    storage cell (ties, decaps, fill and tap carry no leakage_power groups)."""
    want = ("storage",) if kind in ("setup", "pulse") else ("logic", "storage")
    return [c for c in cells if kit.cell_entry(c)["kind"] in want]


def report(cell, corner, kind, committed, measured, lim):
    """Lines of one cell and kind, and its failures."""
    com = {k: v for k, v in committed.items() if key_kind(k) == kind}
    mea = {k: v for k, v in measured.items() if key_kind(k) == kind}
    bad = judge(com, mea, lim)
    n = len(set(com) | set(mea))
    head = f"libindep_seq {cell} {corner} {KIND_TEXT[kind]}: {n} entries"
    if bad:
        lines = [f"{head}, {len(bad)} disagree"] + ["  " + failure_text(cell, corner, f) for f in bad]
    else:
        d, key = deviation(com, mea)
        more = f" (largest difference {d:.3g} {unit(key)}, {entry_text(key)[0]} {entry_text(key)[1]})" if key else ""
        lines = [f"{head} agree{more}"]
    return lines, bad, n


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--cell", action="append")
    ap.add_argument("--lib")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--from", dest="src")
    ap.add_argument("--kind", action="append", choices=KINDS)
    a = ap.parse_args()
    try:
        lim = limits()
        kinds = a.kind or list(KINDS)
        lib_path = a.lib
        corner_name = a.corner
        if lib_path:
            lib = liberty.load(lib_path)
            lc = liberty.corner_of(lib)
            if corner_name and corner_name != lc:
                raise kit.CheckError(f"{kit.shown(lib_path)} is corner {lc}, not {corner_name}")
            corner_name = lc
        else:
            corner_name = corner_name or "tt"
            lib_path = os.path.join(kit.ROOT, "lib", f"tuffslice_hv_{corner_name}.lib")
            lib = liberty.load(lib_path)
        corner = func.corner_by_name(corner_name)
        shipped = [e["name"] for e in kit.read_cell_list() if e["shipped"]]
        cells = a.cell or shipped
        for c in cells:
            if c not in shipped:
                raise kit.CheckError(f"cell {c} is not a shipped cell of cells/cells.list")
        todo = {c: [k for k in kinds if c in cells_for(k, [c])] for c in cells}
        todo = {c: ks for c, ks in todo.items() if ks}
        rows = {}
        if a.src:
            for c, ks in todo.items():
                have, rs = load(a.src, corner_name, c)
                missing = [k for k in ks if k not in have]
                if missing:
                    raise kit.CheckError(f"--from {kit.shown(a.src)}: {c} has no {', '.join(missing)} results")
                rows[c] = rs
        else:
            jobs = []
            for c, ks in todo.items():
                for w, name, f in jobs_of(c, corner, ks):
                    jobs.append((w, c, name, f))
            jobs.sort(key=lambda j: -j[0])
            parts = collections.defaultdict(list)
            with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                futs = {ex.submit(j[3]): j for j in jobs}
                for fu in cf.as_completed(futs):
                    parts[futs[fu][1]] += fu.result()
            for c, ks in todo.items():
                rows[c] = sorted(parts.get(c, []), key=lambda r: (r["kind"], r["keys"][0], r["state"]))
                save(a.out, corner_name, c, ks, rows[c])
        total, nbad = 0, 0
        runs = sum(r["info"].get("runs", 0) for rs in rows.values() for r in rs)
        for c, ks in todo.items():
            m_order = func.model_ports(c)
            committed = lib_values(lib, c, m_order[0] + m_order[1])
            measured = measured_of(rows[c], ks)
            for k in ks:
                ls, bad, n = report(c, corner_name, k, committed, measured, lim)
                total += n
                nbad += len(bad)
                for ln in ls:
                    print(ln, flush=True)
        verdict = "all agree" if not nbad else f"{nbad} disagree"
        how = f"stored results of {kit.shown(a.src)}" if a.src else f"{runs} ngspice runs"
        print(f"libindep_seq {kit.shown(lib_path)}: {total} entries of {len(todo)} cells "
              f"({', '.join(KIND_TEXT[k] for k in kinds)}) against the independent bench ({how}): {verdict}")
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    except Exception:  # a fault of this script is an error (exit 2), never a disagreement (exit 1)
        import traceback
        traceback.print_exc()
        sys.exit(2)
    sys.exit(1 if nbad else 0)


if __name__ == "__main__":
    main()
