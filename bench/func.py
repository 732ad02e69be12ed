#!/usr/bin/env python3
"""Functional proof of the extracted cells: ngspice on the Magic R-C netlist
(build/pex/<cell>.spice, from checks/pex.py) against the cell's Verilog model run by
Icarus Verilog on the same vectors.

    func.py CELL [CELL ...] [--corner NAME ...] [--netlist FILE --subckt NAME] [--jobs N]
            [--verdict FILE]

Corners default to every corner of tech/corners.tsv (its values). --netlist/--subckt simulate
another netlist instead (the planted-fault tests use a damaged schematic this way).

What is applied and checked, by kind (cells/cells.list):
  logic, storage  The inputs walk from all 0 so that every single-input transition is taken
                  from every (input combination, model output state) pair reachable after
                  power-up (see cover_walk): every combination is applied, and a
                  state-holding cell (hvcel2_x1, flip-flops) sees every state transition
                  the inputs can cause. Complementary input pairs (X and XN both inputs: E/EN,
                  C/CN) move together as one variable; a hardened latch's two clock pairs
                  move together as one clock (CKA = CKB = clk, CKAN = CKBN = !clk). Storage
                  cells then write 0 and 1 and hold each through 6 clock edges (hold_tail). The same vectors drive the model
                  (cells/<family>/<family>.v) in iverilog; its printed output after each step
                  is the expectation. Input edges 100 ps 10-90 % (linear ramp of 125 ps,
                  ideal source), every output loaded with 10 fF to VSS; an output the model
                  ever drives to Z also gets 1 MOhm to VDD/2. Each step lasts STEP (20 ns; 100 ns
                  for cells with a Z output: 1 MOhm x ~13 fF settles in well under that); the
                  output is read 0.1 ns before the next step. Pass (level_ok): 1 -> v >=
                  90 % VDD, 0 -> v <= 10 % VDD (tech/spec.tsv func.rail), Z -> |v - VDD/2|
                  <= 5 % VDD (func.z_band), on every output at every step. An X from the model is
                  accepted only before the output's first known value (power-up state).
  tie             DC after 100 ns: output loaded with 1 MOhm to the opposite rail and 10 fF;
                  pass if within 1 % of VDD of its rail (func.tie; tie_fails).
  decap           Capacitance between VDD and VSS from an AC run at 1 MHz
                  (C = -Im I(Vdd) / (2 pi f)) and leakage (DC I(Vdd) at the operating point,
                  on the DC netlist of the extraction: bench/char/sim.py write_dc),
                  also on the cell's own schematic with the same models; pass if the
                  extracted capacitance is at least 90 % of the schematic's (func.decap;
                  decap_fails).
  fill, tap       The cell extracted alone (build/pex/<cell>.alone.spice) holds no device.
One ngspice process per cell and corner; one progress line per cell and corner.
Exit 0 pass, 1 fail, 2 error.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import kit  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "char"))
import sim as char_sim  # noqa: E402

SLEW_10_90 = 100e-12          # stated input slew, 10-90 %
RAMP = SLEW_10_90 / 0.8       # full 0-100 % linear ramp
CLOAD = 10e-15                # stated output load
RWEAK = 1e6                   # weak load to VDD/2 on outputs that can be Z
STEP = 20e-9
STEP_Z = 100e-9
TMAX = 50e-12                 # transient step cap; with Gear integration (ngspice 45 stalled
                              # with "timestep too small" at PWL corners without these)
RAIL_FRAC = kit.spec("func.rail")     # of VDD: a 1 reads at least VDD less this, a 0 at most this
Z_FRAC = kit.spec("func.z_band")      # of VDD: a Z reads within this of VDD/2
TIE_FRAC = kit.spec("func.tie")       # of VDD: a tie output within this of its rail
DECAP_FRAC = kit.spec("func.decap")   # of the schematic's capacitance: the extracted decap's least
TIE_LOAD = 1e6


prepare_dir = spice.prepare_dir


# ------------------------------------------------------------------ model and vectors
def model_ports(cell, path=None):
    """(inputs, outputs) in declaration order, from the ANSI port list of the Verilog model
    (path: another model file of module `cell`, default the cell's own)."""
    path = path or kit.family_file(kit.cell_entry(cell), ".v")
    ports = kit.verilog_ports(path, cell)
    for d, p in ports:
        if d == "inout":
            raise kit.CheckError(f"{path}: inout port {p} is not supported by the bench")
    return [p for d, p in ports if d == "input"], [p for d, p in ports if d == "output"]


def variables(inputs):
    """Independent logic variables: [(pin, complement pin or None, followers)]; followers are
    further (pin, inverted) driven by the same variable. Complementary pairs (X, XN) move
    together; the two clock pairs of a hardened latch (CKA/CKAN, CKB/CKBN: one per clock
    chain) move together as one clock, as a flip-flop's two chains drive them
    (CKA = CKB = clk, CKAN = CKBN = !clk)."""
    out, taken = [], set()
    for p in inputs:
        if p in taken:
            continue
        if p + "N" in inputs:
            follow = ()
            if p == "CKA" and {"CKB", "CKBN"} <= set(inputs):
                follow = (("CKB", False), ("CKBN", True))
                taken.update(("CKB", "CKBN"))
            out.append((p, p + "N", follow))
            taken.update((p, p + "N"))
        else:
            out.append((p, None, ()))
            taken.add(p)
    return out


def var_pins(var):
    """Every pin a variable drives."""
    p, pn, follow = var
    return [p] + ([pn] if pn else []) + [f for f, _ in follow]


def cover_walk(cell, ins, outs, vars_, work, limit=2000):
    """Input-variable sequence (ints, bit b = variable b) that takes every single-input
    transition from every (input combination, model output state) pair the model can reach
    from power-up: a state-holding cell sees every state transition. Grown greedily: run the
    model on the sequence so far, find a reachable (vector, state) with an untried input
    flip, walk there over transitions already seen, take the flip; repeat. Returns
    (sequence, expectation per step, untried (vector, state, flip) left: unreachable)."""
    n = len(vars_)
    if n == 0:
        raise kit.CheckError(f"{cell}: the model has no inputs to walk")
    seq = [0]
    while True:
        exp = run_model(cell, ins, outs, pin_vectors(ins, vars_, seq), work)
        st = [tuple(e[o] for o in outs) for e in exp]
        trans = {}
        for k in range(len(seq) - 1):
            b = (seq[k] ^ seq[k + 1]).bit_length() - 1
            trans[(seq[k], st[k], b)] = (seq[k + 1], st[k + 1])
        nodes = {(seq[k], st[k]) for k in range(len(seq))}
        todo = {(v, s, b) for v, s in nodes for b in range(n) if (v, s, b) not in trans}
        # breadth-first over the transitions seen, from the last node, to an untried flip
        start = (seq[-1], st[-1])
        prev, queue, goal = {start: None}, [start], None
        while queue and goal is None:
            nxt = []
            for node in queue:
                flips = [b for b in range(n) if (node[0], node[1], b) in todo]
                if flips:
                    goal = (node, flips[0])
                    break
                for b in range(n):
                    t = trans.get((node[0], node[1], b))
                    if t and t not in prev:
                        prev[t] = (node, b)
                        nxt.append(t)
            queue = nxt
        if goal is None:
            return seq, exp, todo
        node, flip = goal
        path = []
        while prev[node] is not None:
            node, b = prev[node]
            path.append(b)
        for b in list(reversed(path)) + [flip]:
            seq.append(seq[-1] ^ (1 << b))
        if len(seq) > limit:
            raise kit.CheckError(f"{cell}: input walk exceeds {limit} steps")


def pin_vectors(inputs, vars_, walk):
    """[{pin: 0/1}] for each step of the walk."""
    vecs = []
    for v in walk:
        d = {}
        for b, (p, pn, follow) in enumerate(vars_):
            bit = (v >> b) & 1
            d[p] = bit
            if pn:
                d[pn] = 1 - bit
            for f, inv in follow:
                d[f] = 1 - bit if inv else bit
        vecs.append({p: d[p] for p in inputs})
    return vecs


def hold_tail(kind, ins, vars_, seq):
    """Storage cells with a data pin D: after the cover walk, write 0 and then 1 and hold each
    through three full cycles of the clock (6 clock edges, D unchanged), as input-variable
    steps that each flip one variable."""
    if kind != "storage" or "D" not in ins:
        return []
    names = [v[0] for v in vars_]
    others = [b for b, n in enumerate(names) if n != "D"]
    if len(others) != 1:
        raise kit.CheckError(f"storage cell with inputs {ins}: want D and one clock variable")
    d, c = 1 << names.index("D"), 1 << others[0]
    tail, cur = [], seq[-1]
    for val in (0, 1):
        if bool(cur & d) != bool(val):
            cur ^= d
            tail.append(cur)
        for _ in range(6):
            cur ^= c
            tail.append(cur)
    return tail


def run_model(cell, inputs, outputs, vecs, work, model=None):
    """Iverilog on the cell's own model (or `model`, a file holding module `cell`) with the
    same vectors; [{out: '0'|'1'|'z'|'x'}]."""
    model = model or kit.family_file(kit.cell_entry(cell), ".v")
    tb = os.path.join(work, f"tb_{cell}.v")
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in inputs] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    lines.append(f"  {cell} dut ({conns});")
    lines.append("  initial begin")
    for k, v in enumerate(vecs):
        lines.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in inputs))
        fmt = " ".join(["%b"] * len(outputs))
        lines.append(f"    #10 $display(\"STEP {k} {fmt}\", {', '.join(outputs)});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    with open(tb, "w") as f:
        f.write("\n".join(lines))
    exe = os.path.join(work, f"tb_{cell}.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", exe, tb, model], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        raise kit.CheckError(f"iverilog failed on {model}: {p.stdout.strip().splitlines()[-1:]}")
    p = subprocess.run(["vvp", "-n", exe], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    got = {}
    for m in re.finditer(r"^STEP (\d+) (.*)$", p.stdout, re.M):
        got[int(m.group(1))] = m.group(2).split()
    if p.returncode != 0 or len(got) != len(vecs):
        raise kit.CheckError(f"vvp: model run of {cell} incomplete ({len(got)}/{len(vecs)} steps)")
    return [{o: got[k][i].lower() for i, o in enumerate(outputs)} for k in range(len(vecs))]


# ------------------------------------------------------------------ netlists and decks
def subckt_ports(path, name):
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return [p for p in t[2:] if "=" not in p]
    raise kit.CheckError(f"{path}: no .subckt {name} (malformed or wrong netlist)")


def default_netlist(cell):
    path = os.path.join(kit.ROOT, "build", "pex", cell + ".spice")
    if not os.path.exists(path):
        raise kit.CheckError(f"extracted netlist missing: {path} (run make pex first)")
    return path, cell + "_ctx_flat"


def default_corners():
    """Every corner of tech/corners.tsv, in its order: the corners a proof runs at unless told."""
    return [c["name"] for c in kit.read_corners()]


def corner_verdict(name, corners, results):
    """One verdict line over the corners, in their order: results maps each corner to (ok, its
    line 'sim NAME CORNER: pass (...)'); pass only when every corner passed. Returns (ok, line)."""
    ok = all(results[k][0] for k in corners)
    return ok, f"sim {name}: {'pass' if ok else 'FAIL'}: " + "; ".join(
        f"{k} {results[k][1].split(': ', 1)[1]}" for k in corners)


def verdict_corners(line, names=None):
    """{corner: 'pass' | 'FAIL'} of the corners (of tech/corners.tsv, or names) that a verdict
    line of corner_verdict names."""
    rest = line.split(": ", 2)[-1] if line.startswith("sim ") else line
    out = {}
    for k in names or default_corners():
        m = re.search(r"(?:^|; )" + re.escape(k) + r" (pass|FAIL)\b", rest)
        if m:
            out[k] = m.group(1)
    return out


def corner_by_name(name):
    for c in kit.read_corners():
        if c["name"] == name:
            return c
    raise kit.CheckError(f"unknown corner '{name}' (not in tech/corners.tsv)")


def pwl(values, step, vdd):
    """PWL text for one pin: level values[k] from k*step, edges of RAMP starting at k*step."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * step
            pts.append((t, values[k - 1] * vdd))
            pts.append((t + RAMP, values[k] * vdd))
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def dut_line(ports, subckt, pins):
    for p in ports:
        if p not in pins:
            raise kit.CheckError(f"netlist port {p} of {subckt} is not a pin of the cell")
    return f"XDUT {' '.join(ports)} {subckt}\n"


def walk_deck(cell, netlist, subckt, corner, inputs, outputs, vecs, step, zouts, extra_meas=""):
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, subckt)
    need = set(inputs + outputs + ["VDD", "VSS"])
    if not need <= set(ports):
        raise kit.CheckError(f"{netlist}: .subckt {subckt} lacks pins {sorted(need - set(ports))}")
    n = len(vecs)
    d = [f"* {cell}: functional walk, corner {corner['name']}, {n} steps of {step * 1e9:g} ns",
         spice.corner_lib(c=corner).rstrip(), f".include {netlist}",
         f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vmid VMID 0 {vdd / 2}"]
    for p in inputs:
        d.append(f"V{p} {p} 0 {pwl([v[p] for v in vecs], step, vdd)}")
    d.append(dut_line(ports, subckt, need).rstrip())
    for o in outputs:
        d.append(f"CL_{o} {o} 0 {CLOAD:g}")
        if o in zouts:
            d.append(f"RW_{o} {o} VMID {RWEAK:g}")
    d.append(".option method=gear")
    d.append(f".tran 10p {n * step:.6e} 0 {TMAX:g}")
    for k in range(n):
        for i, o in enumerate(outputs):
            d.append(f".meas tran s{k}_{i} FIND v({o}) AT={(k + 1) * step - 0.1e-9:.6e}")
    d.append(extra_meas.rstrip())
    d += [".end", ""]
    return "\n".join(d)


def level_ok(e, v, vdd):
    """Whether an output read v (V) shows the model's value e at supply vdd: a 1 at least
    (1 - func.rail) x VDD, a 0 at most func.rail x VDD, a Z within func.z_band x VDD of VDD/2
    (tech/spec.tsv)."""
    if e == "1":
        return v >= (1 - RAIL_FRAC) * vdd
    if e == "0":
        return v <= RAIL_FRAC * vdd
    return abs(v - vdd / 2) <= Z_FRAC * vdd


def check_walk(outputs, vecs, exp, meas, vdd):
    """List of failure texts (empty = pass): every output at every step (level_ok), an X of the
    model only before the output's first known value, and at least one known value."""
    fails, known = [], {o: False for o in outputs}
    for k in range(len(vecs)):
        for i, o in enumerate(outputs):
            e = exp[k][o]
            v = meas.get(f"s{k}_{i}")
            if v is None:
                fails.append(f"step {k} {o}: no measurement")
                continue
            if e == "x":
                if known[o]:
                    fails.append(f"step {k} {o}: model gives X after a known value")
                continue
            known[o] = True
            if not level_ok(e, v, vdd):
                vin = " ".join(f"{p}={vecs[k][p]}" for p in vecs[k])
                fails.append(f"step {k} ({vin}) {o}: model {e}, spice {v:.3f} V")
    if not any(known.values()):
        fails.append("the model never gave a known output")
    return fails


def prepare_walk(cell, work):
    """Inputs, outputs, vectors, model expectation, Z outputs, step length."""
    ins, outs = model_ports(cell)
    if not outs:
        raise kit.CheckError(f"model of {cell} has no outputs")
    vars_ = variables(ins)
    seq, exp, left = cover_walk(cell, ins, outs, vars_, work)
    tail = hold_tail(kit.cell_entry(cell)["kind"], ins, vars_, seq)
    if tail:
        seq = seq + tail
        exp = run_model(cell, ins, outs, pin_vectors(ins, vars_, seq), work)
    vecs = pin_vectors(ins, vars_, seq)
    # only power-up (unknown, X) states may keep untried flips: they cannot be re-entered
    holes = [(v, s, b) for v, s, b in left if "x" not in s]
    if holes:
        raise kit.CheckError(f"{cell}: input walk cannot reach {len(holes)} transitions, e.g. {holes[0]}")
    zouts = {o for o in outs if any(e[o] == "z" for e in exp)}
    return ins, outs, vecs, exp, zouts, (STEP_Z if zouts else STEP)


def func_logic(cell, netlist, subckt, corner, work):
    ins, outs, vecs, exp, zouts, step = prepare_walk(cell, work)
    deck = os.path.join(work, f"func_{corner['name']}.sp")
    with open(deck, "w") as f:
        f.write(walk_deck(cell, netlist, subckt, corner, ins, outs, vecs, step, zouts))
    _, meas = spice.run(deck)
    fails = check_walk(outs, vecs, exp, meas, corner["vdd"])
    trans = sum(1 for k in range(1, len(vecs)) for o in outs if exp[k][o] != exp[k - 1][o])
    info = f"{len(vecs)} vectors, {trans} output changes, model {os.path.basename(kit.family_file(kit.cell_entry(cell), '.v'))}"
    if zouts:
        info += f", Z on {','.join(sorted(zouts))} held at VDD/2 by 1 MOhm"
    return fails, info, {}


def func_tie(cell, netlist, subckt, corner, work):
    entry = kit.cell_entry(cell)
    ports = subckt_ports(netlist, subckt)
    outs = [p for p in ports if p not in ("VDD", "VSS")]
    if len(outs) != 1 or outs[0] not in ("HI", "LO"):
        raise kit.CheckError(f"tie cell {cell}: want one output HI or LO, netlist has {outs}")
    o = outs[0]
    vdd = corner["vdd"]
    rail, other = (vdd, "VSS") if o == "HI" else (0.0, "VDD")
    deck = os.path.join(work, f"func_{corner['name']}.sp")
    with open(deck, "w") as f:
        f.write(f"* {entry['name']}: tie output under 1 MOhm to the opposite rail + 10 fF\n"
                f"{spice.corner_lib(corner)}.include {netlist}\nVdd VDD 0 {vdd}\nVss VSS 0 0\n"
                f"{dut_line(ports, subckt, set(ports))}RL {o} {other} {TIE_LOAD:g}\nCL {o} 0 {CLOAD:g}\n"
                f".tran 10p 100n\n.meas tran vout FIND v({o}) AT=99.9n\n.end\n")
    _, meas = spice.run(deck)
    v = meas.get("vout")
    if v is None:
        raise kit.CheckError(f"{deck}: no measurement")
    fails = tie_fails(o, v, rail, vdd)
    return fails, f"{o} = {v:.4f} V ({abs(v - rail) * 1e3:.2f} mV from the rail, 1 MOhm load)", {"v": v}


def tie_fails(o, v, rail, vdd):
    """The tie verdict: output o read v (V) within func.tie x VDD of its rail (V), on either side
    of it. [] or the failure's text."""
    err = abs(v - rail)
    if err <= TIE_FRAC * vdd:
        return []
    return [f"{o} = {v:.4f} V, {err * 1e3:.1f} mV from the rail (limit {TIE_FRAC * vdd * 1e3:.0f} mV)"]


def decap_measure(netlist, subckt, corner, deck):
    ports = subckt_ports(netlist, subckt)
    if sorted(ports) != ["VDD", "VSS"]:
        raise kit.CheckError(f"{netlist}: decap {subckt} wants pins VDD VSS, has {ports}")
    with open(deck, "w") as f:
        f.write(f"* decap: C between VDD and VSS at 1 MHz, leakage at the operating point\n"
                f"{spice.corner_lib(corner)}.include {netlist}\nVdd VDD 0 DC {corner['vdd']} AC 1\nVss VSS 0 0\n"
                f"{dut_line(ports, subckt, set(ports))}.control\nop\nlet ileak = -i(vdd)\nprint ileak\n"
                "ac lin 1 1meg 1meg\nlet cdec = -imag(i(vdd)) / (2 * pi * 1e6)\nprint cdec\n.endc\n.end\n")
    _, meas = spice.run(deck)
    if "cdec" not in meas or "ileak" not in meas:
        raise kit.CheckError(f"{deck}: no measurement")
    return meas["cdec"], meas["ileak"]


def func_decap(cell, netlist, subckt, corner, work):
    c, _ = decap_measure(netlist, subckt, corner, os.path.join(work, f"func_{corner['name']}.sp"))
    # the leakage from the DC netlist of the same extraction (bench/char/sim.py write_dc: on
    # the R-C netlist a decap's pA sits at the solver's round-off)
    dc, _ = char_sim.write_dc(netlist, subckt, subckt_ports(netlist, subckt), work)
    _, i = decap_measure(dc, subckt, corner, os.path.join(work, f"dc_{corner['name']}.sp"))
    sch = kit.family_file(kit.cell_entry(cell), ".spice")
    cs, _ = decap_measure(sch, cell, corner, os.path.join(work, f"sch_{corner['name']}.sp"))
    fails = decap_fails(c, cs)
    lk = char_sim.leak_figure(i * corner["vdd"], f"{cell} {corner['name']} {dc}")
    info = f"C = {c * 1e15:.2f} fF (schematic {cs * 1e15:.2f} fF), leakage {lk:.3f} pW at {corner['vdd']} V"
    return fails, info, {"c": c, "leak_pw": lk, "c_sch": cs}


def decap_fails(c, cs):
    """The decap verdict: the extracted capacitance c (F) at least func.decap of the schematic's
    cs (F). [] or the failure's text."""
    if c >= DECAP_FRAC * cs:
        return []
    return [f"extracted C {c * 1e15:.2f} fF < {DECAP_FRAC * 100:g} % of schematic {cs * 1e15:.2f} fF"]


def func_empty(cell, corner):
    path = os.path.join(kit.ROOT, "build", "pex", cell + ".alone.spice")
    if not os.path.exists(path):
        raise kit.CheckError(f"extraction of {cell} alone missing: {path} (run make pex first)")
    text = open(path).read().replace("\n+", " ")
    if not re.search(r"^\.subckt\s+" + re.escape(cell) + r"_flat\b", text, re.M | re.I):
        raise kit.CheckError(f"{path}: malformed netlist, no .subckt {cell}_flat")
    fails, devs = alone_fails(text)
    return fails, f"extracted alone: {len(devs)} devices", {}


def alone_fails(text):
    """The verdict on a fill or tap cell extracted alone (its netlist's text): it holds no device
    (no X, M, D or Q line). Returns (failure texts, the device lines)."""
    devs = [l for l in text.splitlines() if l[:1].upper() in ("X", "M", "D", "Q")]
    return ([f"{len(devs)} devices in the extracted cell: {devs[0].split()[0]} ..."] if devs else []), devs


def run_one(cell, corner_name, netlist=None, subckt=None, work=None):
    """Returns (ok, line)."""
    entry = kit.cell_entry(cell)
    corner = corner_by_name(corner_name)
    work = prepare_dir(work or os.path.join(kit.ROOT, "build", "bench", "func", cell, corner_name))
    if entry["kind"] in ("fill", "tap"):
        fails, info, _ = func_empty(cell, corner)
    else:
        if netlist is None:
            netlist, subckt = default_netlist(cell)
        if entry["kind"] in ("logic", "storage"):
            fails, info, _ = func_logic(cell, netlist, subckt, corner, work)
        elif entry["kind"] == "tie":
            fails, info, _ = func_tie(cell, netlist, subckt, corner, work)
        elif entry["kind"] == "decap":
            fails, info, _ = func_decap(cell, netlist, subckt, corner, work)
        else:
            raise kit.CheckError(f"no functional test defined for kind '{entry['kind']}' of {cell}")
    if fails:
        more = f" (+{len(fails) - 3} more)" if len(fails) > 3 else ""
        return False, f"sim {cell} {corner_name}: FAIL: {'; '.join(fails[:3])}{more}"
    return True, f"sim {cell} {corner_name}: pass ({info})"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--netlist")
    ap.add_argument("--subckt")
    ap.add_argument("--workdir")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--verdict", help="also write one verdict line per cell (one cell only) to this file")
    a = ap.parse_args()
    corners = a.corner or default_corners()
    try:
        for c in a.cells:
            kit.cell_entry(c)
        for c in corners:
            corner_by_name(c)
        if (a.netlist is None) != (a.subckt is None):
            raise kit.CheckError("--netlist and --subckt go together")
        if a.netlist:
            if len(a.cells) != 1:
                raise kit.CheckError("--netlist takes one cell")
            if not os.path.exists(a.netlist):
                raise kit.CheckError(f"netlist missing: {a.netlist}")
            a.netlist = os.path.abspath(a.netlist)
        if a.verdict and len(a.cells) != 1:
            raise kit.CheckError("--verdict takes one cell")
        jobs = [(c, k) for c in a.cells for k in corners]
        ok_all, lines = True, {}
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(run_one, c, k, a.netlist, a.subckt,
                              os.path.join(a.workdir, c, k) if a.workdir else None): (c, k) for c, k in jobs}
            for fu in cf.as_completed(futs):
                ok, line = fu.result()
                ok_all &= ok
                lines[futs[fu]] = (ok, line)
                print(line, flush=True)
        if a.verdict:
            c = a.cells[0]
            _, text = corner_verdict(c, corners, {k: lines[(c, k)] for k in corners})
            with open(a.verdict + ".tmp", "w") as f:
                f.write(text + "\n")
            os.replace(a.verdict + ".tmp", a.verdict)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    sys.exit(0 if ok_all else 1)


if __name__ == "__main__":
    main()
