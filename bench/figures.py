#!/usr/bin/env python3
"""Post-layout figures of the logic cells (and the DC figures of tie and decap cells) from the Magic R-C netlists (build/pex/<cell>.spice),
beside the kit's 1.2 V cells read from the kit's Liberty, written to build/figures.md
(checks/report.py puts them into reports/cells.md).

    figures.py [--out build/figures.md] [--corner NAME ...] [--jobs N]

Per cell (kind logic or storage) and corner of tech/corners.tsv, one ngspice run of the same
input walk as bench/func.py (every single-input transition from every reachable state;
input edges 100 ps 10-90 %, 10 fF on every output, no weak load), measuring at each step:
  delay   50 % input to 50 % output, for every step where the model's output goes 0 <-> 1;
          per arc (input -> output) the mean of its rise and fall delays
  C_in    charge the input source delivers in the 5 ns after its edge / VDD, the largest
          over the pin's rising and falling edges in every state of the walk (Miller
          included; the worst state, as the Liberty's `capacitance`)
  leakage VDD x DC supply current, one operating point per distinct (input vector, state)
          of the walk (inputs held, outputs 10 fF and set to the model state), mean over them,
          on the DC netlist of the extraction (bench/char/sim.py dc_netlist)
  energy  VDD x charge from the VDD source in the 10 ns after an edge that switches the
          output (10 fF load included), per arc the mean of output rise and fall
Kit figures: sg13g2_stdcell_typ_1p20V_25C (beside tt), slow_1p08V_125C (beside ss),
fast_1p32V_m40C (beside ff): pin capacitance, cell_leakage_power, cell_rise/cell_fall and
internal rise_power/fall_power interpolated at 75 ps input transition (the Liberty's 20-80 %
slew of our 100 ps 10-90 % linear edge) and 10 fF; kit energy = internal energy +
0.5 x 10 fF x VDD^2 (the load's share per transition), the same definition as ours.
"""
import argparse
import concurrent.futures as cf
import os
import re
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import func  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "seu"))
import dut as seu_dut  # noqa: E402
import spice  # noqa: E402
from spice import kit  # noqa: E402

E_WIN = 10e-9
Q_WIN = 5e-9
SETTLE = 2e-6      # s, settling transient of a leakage state whose operating point left the model state
KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# our cell, its data arc, the kit's 1.2 V equivalent and that cell's arc
PAIRS = [("hvinv_x1", "A", "Y", "sg13g2_inv_1", "A", "Y"),
         ("hvinv_x4", "A", "Y", "sg13g2_inv_4", "A", "Y"),
         ("hvinv_x2", "A", "Y", "sg13g2_inv_2", "A", "Y"),
         ("hvbuf_x2", "A", "Y", "sg13g2_buf_2", "A", "X"),
         ("hvbuf_x4", "A", "Y", "sg13g2_buf_4", "A", "X"),
         ("hvnand2_x1", "A", "Y", "sg13g2_nand2_1", "A", "Y"),
         ("hvnor2_x1", "A", "Y", "sg13g2_nor2_1", "A", "Y"),
         ("hvmux2_x1", "A", "Y", "sg13g2_mux2_1", "A0", "X"),
         ("hvtinv_x1", "A", "Y", "sg13g2_einvn_2", "A", "Z")]
KIT_SLEW = 0.075   # ns, 20-80 % of a 100 ps 10-90 % linear edge
KIT_LOAD = 0.010   # pF


# ------------------------------------------------------------------ our cells
def worst_cin(samples):
    """{pin: C_in}: the largest of each pin's samples (its edges in every state of the walk)."""
    return {p: max(v) for p, v in samples.items()}


def measure(cell, corner_name):
    corner = func.corner_by_name(corner_name)
    vdd = corner["vdd"]
    work = func.prepare_dir(os.path.join(kit.ROOT, "build", "bench", "figures", cell, corner_name))
    netlist, subckt = func.default_netlist(cell)
    ins, outs, vecs, exp, _, step = func.prepare_walk(cell, work)
    vars_ = func.variables(ins)
    half = vdd / 2
    meas, plan = [], []   # plan: (kind, key, name)
    for k in range(len(vecs)):
        if k == 0:
            continue
        t = k * step
        flipped = [v for v in vars_ if vecs[k][v[0]] != vecs[k - 1][v[0]]]
        if len(flipped) != 1:
            raise kit.CheckError(f"{cell}: step {k} flips {len(flipped)} variables")
        p = flipped[0][0]
        for pin in func.var_pins(flipped[0]):
            meas.append(f".meas tran q{k}_{pin} INTEG i(V{pin}) FROM={t:.6e} TO={t + Q_WIN:.6e}")
            plan.append(("q", pin, f"q{k}_{pin}"))
        for i, o in enumerate(outs):
            a, b = exp[k - 1][o], exp[k][o]
            if {a, b} == {"0", "1"}:
                meas.append(f".meas tran d{k}_{i} TRIG v({p}) VAL={half} TD={t - 1e-12:.6e} CROSS=1 "
                            f"TARG v({o}) VAL={half} TD={t:.6e} CROSS=1")
                meas.append(f".meas tran e{k}_{i} INTEG i(Vdd) FROM={t:.6e} TO={t + E_WIN:.6e}")
                edge = "rise" if b == "1" else "fall"
                plan.append(("d", (p, o, edge), f"d{k}_{i}"))
                plan.append(("e", (p, o, edge), f"e{k}_{i}"))
    # Storage nodes (cells/<family>/nodes) at the end of every step, where the outputs are
    # sampled: the leakage operating points start from them.
    store = storage_nodes(cell)
    ports = func.subckt_ports(netlist, subckt)
    for k in range(len(vecs)):
        for j, n in enumerate(store):
            meas.append(f".meas tran n{k}_{j} FIND v({top_net(n, ports)}) AT={(k + 1) * step - 0.1e-9:.6e}")
    deck = os.path.join(work, "fig.sp")
    with open(deck, "w") as f:
        f.write(func.walk_deck(cell, netlist, subckt, corner, ins, outs, vecs, step, set(), "\n".join(meas)))
    _, m = spice.run(deck)

    def get(name):
        name = name.lower()
        if name not in m:
            raise kit.CheckError(f"{deck}: measurement {name} missing")
        return m[name]

    held = [{n: get(f"n{k}_{j}") for j, n in enumerate(store)} for k in range(len(vecs))] if store else None
    # the operating points run on the DC netlist of the same extraction (bench/char/sim.py,
    # dc_netlist: on the R-C netlist a pW supply current sits at the solver's round-off)
    dcnet = func.char_sim.dc_netlist(cell)[0]
    leak, nstates, linfo = leakage(cell, dcnet, subckt, corner, ins, outs, vecs, exp, work, held)
    cin, arcs = {}, {}
    for kind, key, name in plan:
        if kind == "q":
            cin.setdefault(key, []).append(abs(get(name)) / vdd)
        elif kind == "d":
            arcs.setdefault(key, {"d": [], "e": []})["d"].append(get(name))
        else:
            arcs.setdefault(key, {"d": [], "e": []})["e"].append(-vdd * get(name) - leak * E_WIN)
    # per arc (input, output): mean of rise and fall
    per_arc = {}
    for (p, o, edge), v in arcs.items():
        a = per_arc.setdefault((p, o), {})
        a[edge] = (sum(v["d"]) / len(v["d"]), sum(v["e"]) / len(v["e"]), len(v["d"]))
    res = {"cell": cell, "corner": corner_name, "vdd": vdd, "leak": leak, "deck": deck,
           "nleak": nstates, "linfo": linfo,
           "nmatch": sum(in_state(e, vo, outs, vdd) for _, e, vo, _ in linfo),
           "nsettle": sum(h == "settle" for *_, h in linfo),
           "cin": worst_cin(cin), "arcs": {}}
    for (p, o), a in sorted(per_arc.items()):
        if "rise" not in a or "fall" not in a:
            continue
        res["arcs"][(p, o)] = {"tr": a["rise"][0], "tf": a["fall"][0], "d": (a["rise"][0] + a["fall"][0]) / 2,
                               "e": (a["rise"][1] + a["fall"][1]) / 2, "n": a["rise"][2] + a["fall"][2]}
    if not res["arcs"]:
        raise kit.CheckError(f"{cell} {corner_name}: no output-switching arc measured")
    return res


def storage_nodes(cell):
    """Storage nodes of a cell (cells/<family>/nodes; none for a cell without that list)."""
    path = os.path.join(os.path.dirname(kit.family_file(kit.cell_entry(cell), "")), "nodes")
    if not os.path.exists(path):
        return []
    try:
        return list(seu_dut.read_nodes(path))
    except seu_dut.DutError as e:
        raise kit.CheckError(str(e))


def top_net(node, ports):
    """ngspice name of a cell net in the bench (XDUT): a port by its own name, else inside."""
    return node.lower() if node in ports else "xdut." + node.lower()


def in_state(e, vo, outs, vdd):
    """The output voltages agree with the model state e: every output of a 0 or 1 within
    func.rail x VDD (tech/spec.tsv, bench/func.py's level) of its rail, on either side of it;
    'x'/'z' any."""
    band = func.RAIL_FRAC * vdd
    return all(e[o] not in ("0", "1") or abs(x - (vdd if e[o] == "1" else 0)) <= band for o, x in zip(outs, vo))


def leakage(cell, netlist, subckt, corner, ins, outs, vecs, exp, work, held=None):
    """Mean DC supply power over the distinct (input vector, model output state) pairs of the
    walk: one operating point each (inputs held by DC sources, outputs with their 10 fF and a
    .nodeset to the model's 0/1, and every storage node of the cell (cells/<family>/nodes)
    .nodeset to the voltage the walk's transient left it at in that state (held[k]: the
    node voltages at the end of step k)), all in one ngspice process (source / op /
    remcirc). A floating node (Z output, a C-element holding) settles to its leakage
    balance, the state it leaks in for good.
    A state of a storage cell whose operating point lands outside the model state (Newton leaves the nodeset
    and gmin stepping finds the other stable point of a latch, e.g. hvpplat holding 0 with
    its weak node 3) is let settle instead: a transient of SETTLE from the same voltages
    (.ic, uic), the supply current averaged over its last tenth.
    Returns (power, number of states, [(vector, state, output voltages, 'op'|'settle')])."""
    vdd = corner["vdd"]
    ports = func.subckt_ports(netlist, subckt)
    states, first = [], []
    for k, (v, e) in enumerate(zip(vecs, exp)):
        if (v, e) not in states:
            states.append((v, e))
            first.append(k)

    def run(ks, how):
        ctl = [f"* {cell}: leakage, one {'operating point' if how == 'op' else 'settling transient'} per "
               f"(input vector, state), corner {corner['name']}", ".control"]
        start = ".nodeset" if how == "op" else ".ic"
        for k in ks:
            v, e = states[k]
            d = [f"* state {k}", spice.corner_lib(corner).rstrip(), f".include {netlist}",
                 f"Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
            d += [f"V{p} {p} 0 {v[p] * vdd}" for p in ins]
            d.append(func.dut_line(ports, subckt, set(ins + outs + ["VDD", "VSS"])).rstrip())
            d += [f"CL_{o} {o} 0 {func.CLOAD:g}" for o in outs]
            d += [f"{start} v({o})={vdd if e[o] == '1' else 0}" for o in outs if e[o] in ("0", "1")]
            if held:
                d += [f"{start} v({top_net(n, ports)})={x:.4g}" for n, x in held[first[k]].items()]
            d += [".end", ""]
            sub = os.path.join(work, f"leak_{how}_{k}.sp")
            with open(sub, "w") as f:
                f.write("\n".join(d))
            ctl.append(f"source {os.path.basename(sub)}")
            if how == "op":
                ctl += ["op", f"let lk{k} = -vdd#branch", f"print lk{k}"]
                ctl += [f"let vo{k}_{i} = v({o})\nprint vo{k}_{i}" for i, o in enumerate(outs)]
            else:
                ctl += [f"tran {SETTLE / 2000:g} {SETTLE:g} uic",
                        f"meas tran lk{k} avg i(vdd) from={0.9 * SETTLE:g} to={SETTLE:g}", f"let lk{k} = -lk{k}",
                        f"print lk{k}", "let nl = length(time) - 1"]
                ctl += [f"let vo{k}_{i} = v({o})[nl]\nprint vo{k}_{i}" for i, o in enumerate(outs)]
            ctl.append("remcirc")
        ctl += [".endc", ".end", ""]
        deck = os.path.join(work, f"leak_{how}.sp")
        with open(deck, "w") as f:
            f.write("\n".join(ctl))
        _, m = spice.run(deck)
        got = {}
        for k in ks:
            keys = [f"lk{k}"] + [f"vo{k}_{i}" for i in range(len(outs))]
            if any(x not in m for x in keys):
                raise kit.CheckError(f"{deck}: measurement of state {k} missing")
            got[k] = (m[f"lk{k}"], [m[f"vo{k}_{i}"] for i in range(len(outs))])
        return got

    res = run(range(len(states)), "op")
    how = {k: "op" for k in res}
    redo = [k for k, (_, vo) in res.items() if not in_state(states[k][1], vo, outs, vdd)]
    if redo and held:
        res.update(run(redo, "settle"))
        how.update({k: "settle" for k in redo})
    vals = [res[k][0] for k in range(len(states))]
    info = [(v, e, res[k][1], how[k]) for k, (v, e) in enumerate(states)]
    return vdd * sum(vals) / len(vals), len(states), info


# ------------------------------------------------------------------ kit Liberty
def lib_block(text, head, start=0):
    """Body text of the first 'head {' block at or after start (brace matched)."""
    m = re.compile(re.escape(head) + r"\s*\{").search(text, start)
    if not m:
        return None
    i, depth = m.end(), 1
    while depth:
        c = text[i]
        depth += (c == "{") - (c == "}")
        i += 1
    return text[m.end():i - 1]


def lib_blocks(text, head_re):
    out, pos = [], 0
    rx = re.compile(head_re + r"\s*\{")
    while True:
        m = rx.search(text, pos)
        if not m:
            return out
        i, depth = m.end(), 1
        while depth:
            c = text[i]
            depth += (c == "{") - (c == "}")
            i += 1
        out.append((m, text[m.end():i - 1]))
        pos = i


def table(block, name):
    b = lib_block(block, name)
    if b is None:
        b = lib_blocks(block, re.escape(name) + r"\s*\([^)]*\)")
        b = b[0][1] if b else None
    if b is None:
        raise kit.CheckError(f"Liberty: no table {name}")
    nums = lambda s: [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]  # noqa: E731
    i1 = nums(re.search(r'index_1\s*\("([^"]*)"', b).group(1))
    i2 = nums(re.search(r'index_2\s*\("([^"]*)"', b).group(1))
    vals = nums(" ".join(re.findall(r'"([^"]*)"', b[b.index("values"):])))
    if len(vals) != len(i1) * len(i2):
        raise kit.CheckError(f"Liberty: table {name} malformed")
    return i1, i2, [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]


def interp(tab, x, y):
    i1, i2, v = tab

    def seg(ax, q):
        for j in range(len(ax) - 1):
            if q <= ax[j + 1] or j == len(ax) - 2:
                return j, (q - ax[j]) / (ax[j + 1] - ax[j])
    j, fx = seg(i1, x)
    k, fy = seg(i2, y)
    top = v[j][k] + fy * (v[j][k + 1] - v[j][k])
    bot = v[j + 1][k] + fy * (v[j + 1][k + 1] - v[j + 1][k])
    return top + fx * (bot - top)


_LIB_CACHE = {}


def kit_cell(libname, cell, inp, out):
    path = kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", libname)
    text = _LIB_CACHE.setdefault(path, open(path).read())
    body = lib_block(text, f"cell ({cell})")
    if body is None:
        raise kit.CheckError(f"{path}: no cell {cell}")
    vdd = float(re.search(r"nom_voltage\s*:\s*([0-9.]+)", text).group(1))
    pin_in = lib_block(body, f"pin ({inp})")
    pin_out = lib_block(body, f"pin ({out})")
    cap = float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", pin_in).group(1))
    leak = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", body).group(1))
    timing = None
    for _, tb in lib_blocks(pin_out, r"\btiming\s*\(\s*\)"):
        rel = re.search(r'related_pin\s*:\s*"([^"]+)"', tb).group(1)
        ttype = re.search(r"timing_type\s*:\s*(\w+)", tb)
        if rel == inp and (ttype is None or ttype.group(1) == "combinational"):
            timing = tb
    power = None
    for _, pb in lib_blocks(pin_out, r"\binternal_power\s*\(\s*\)"):
        if re.search(r'related_pin\s*:\s*"([^"]+)"', pb).group(1) == inp:
            power = pb
    if timing is None or power is None:
        raise kit.CheckError(f"{path}: {cell} has no {inp}->{out} timing/power")
    tr = interp(table(timing, "cell_rise"), KIT_SLEW, KIT_LOAD) * 1e-9
    tf = interp(table(timing, "cell_fall"), KIT_SLEW, KIT_LOAD) * 1e-9
    er = interp(table(power, "rise_power"), KIT_SLEW, KIT_LOAD) * 1e-12
    ef = interp(table(power, "fall_power"), KIT_SLEW, KIT_LOAD) * 1e-12
    e = (er + ef) / 2 + 0.5 * KIT_LOAD * 1e-12 * vdd ** 2
    return {"cell": cell, "lib": libname, "vdd": vdd, "cin": cap * 1e-12, "leak": leak * 1e-12,
            "tr": tr, "tf": tf, "d": (tr + tf) / 2, "e": e}


# ------------------------------------------------------------------ report
def fmt(x, unit, digits=3):
    scale = {"ps": 1e12, "fF": 1e15, "pW": 1e12, "fJ": 1e15, "nW": 1e9}[unit]
    return f"{x * scale:.{digits}g} {unit}"


def write_report(results, kits, corners, out_path, argv, other=()):
    # the command as run, less --jobs (how many ngspice runs at once changes no figure, and the
    # report must not change with the machine that wrote it)
    argv = [a for i, a in enumerate(argv) if not (a == "--jobs" or a.startswith("--jobs=") or (i and argv[i - 1] == "--jobs"))]
    cmd = "python3 bench/figures.py" + ("" if not argv else " " + " ".join(shlex.quote(a) for a in argv))
    L = ["# tuffslice: post-layout figures (Magic R-C extraction)", "",
         f"Written by `{cmd}` from measurements; do not edit. Every figure below comes from that command:",
         "the cell's extracted netlist `build/pex/<cell>.spice` (made by `python3 checks/pex.py <cell>`:",
         "Magic with the kit's magicrc, flattened context, `ext2spice cthresh 0 rthresh 0`, `extresist`,",
         "device junction areas and perimeters) simulated by ngspice in `build/bench/figures/<cell>/<corner>/fig.sp`;",
         "kit figures read from the kit's Liberty by the same script.", "",
         "Conditions: input edges 100 ps 10-90 % (ideal linear source), 10 fF on every output to VSS, the",
         "input walk of `bench/func.py` (every single-input transition from every reachable state).",
         "Delay 50 %-50 %; per arc the mean of output rise and fall. C_in = charge from the input source",
         "in 5 ns after its edge / VDD, the largest over its edges in every state of the walk (the worst",
         "state, as the Liberty's `capacitance`). Leakage = VDD x DC supply",
         "current at the operating point of each distinct (input vector, model state) of the walk, mean",
         "over them ('states': how many of them settled in the model's state / how many; each starts",
         "at the model state by .nodeset of the outputs and of the storage nodes (cells/<family>/nodes,",
         "at the voltages the walk's transient left them at in that state), but a bistable cell may",
         "still settle in its other state (a state whose operating point leaves the model state is let",
         f"settle instead: a {SETTLE * 1e6:g} us transient from the same voltages, the supply current averaged over",
         "its last tenth; '(n settled)' counts them), and a",
         "floating output (C-element holding) settles where its leakage balances, which may be mid-rail). Energy = VDD x charge from VDD in the 10 ns after an",
         "output-switching edge (load included), mean of output rise and fall.", ""]
    cs = ", ".join(f"{c['name']} ({c['section']}, {c['vdd']} V, {c['temp']:g} C)" for c in corners)
    L += [f"Corners (tech/corners.tsv): {cs}.", "", "## Our cells", "",
          "| cell | corner | arc | delay rise / fall (ps) | delay mean | C_in | leakage | states | energy / transition |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        cin = ", ".join(f"{p} {fmt(v, 'fF')}" for p, v in sorted(r["cin"].items()))
        settled = f" ({r['nsettle']} settled)" if r["nsettle"] else ""
        for (p, o), a in r["arcs"].items():
            L.append(f"| {r['cell']} | {r['corner']} | {p} -> {o} | {a['tr'] * 1e12:.1f} / {a['tf'] * 1e12:.1f} | "
                     f"{fmt(a['d'], 'ps')} | {cin} | {fmt(r['leak'], 'pW')} | {r['nmatch']}/{r['nleak']}{settled} | {fmt(a['e'], 'fJ')} |")
    L += ["", "## Beside the kit's 1.2 V cells", "",
          "Kit columns: Liberty `libs.ref/sg13g2_stdcell/lib/<lib>`, tables interpolated (bilinear) at",
          f"{KIT_SLEW * 1e3:g} ps input transition (20-80 %) and {KIT_LOAD * 1e3:g} fF;"
          " leakage = `cell_leakage_power`; C_in = pin `capacitance`. Ratio = ours / kit.", "",
          "| ours | kit | corner / kit lib | delay ours | delay kit | ratio | C_in ours | C_in kit | ratio |"
          " leakage ours | leakage kit | ratio | energy ours | energy kit | ratio |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    byk = {(r["cell"], r["corner"]): r for r in results}
    for ours, ip, op, kc, kip, kop in PAIRS:
        for c in corners:
            r, k = byk.get((ours, c["name"])), kits.get((kc, c["name"]))
            if r is None or k is None or (ip, op) not in r["arcs"]:
                continue
            a = r["arcs"][(ip, op)]
            rl = f"{r['leak'] / k['leak']:.3g}" if k["leak"] > 0 else "n/a"
            L.append(f"| {ours} {ip}->{op} | {kc} {kip}->{kop} | {c['name']} / {k['lib'].replace('.lib', '')} | "
                     f"{fmt(a['d'], 'ps')} | {fmt(k['d'], 'ps')} | {a['d'] / k['d']:.2f} | "
                     f"{fmt(r['cin'][ip], 'fF')} | {fmt(k['cin'], 'fF')} | {r['cin'][ip] / k['cin']:.2f} | "
                     f"{fmt(r['leak'], 'pW')} | {fmt(k['leak'], 'pW')} | {rl} | "
                     f"{fmt(a['e'], 'fJ')} | {fmt(k['e'], 'fJ')} | {a['e'] / k['e']:.2f} |")
    L += ["", "## Cells without logic", "",
          "Same command, same extracted netlists, the DC tests of `bench/func.py`: tie cells with 1 MOhm",
          "to the opposite rail and 10 fF on the output (operating point after 100 ns); decaps: C between",
          "VDD and VSS from an AC run at 1 MHz (C = -Im I(Vdd) / 2 pi f) and DC leakage, beside the same",
          "measurement on the cell's schematic.", "",
          "| cell | kind | corner | measured |", "|---|---|---|---|"]
    L += [f"| {n} | {k} | {c} | {info} |" for n, k, c, info in other]
    L += ["", "Notes:", "",
          "- hvtinv_x1 / hvtg_x1: only the data arc (A -> Y, enabled) is a 0 <-> 1 output change; enable",
          "  edges move the output between driven and Z and are not delays. sg13g2_einvn_2 is drive 2,",
          "  hvtinv_x1 drive 1.",
          "- hvtg_x1 draws (almost) nothing from VDD: its switching energy comes from the source driving A,",
          "  so its energy column is near zero; its delay is that of an ideal source through the gate.",
          "- hvdcb_x2: one CLK edge switches all four outputs (4 x 10 fF); the energy is per CLK edge and",
          "  is the same figure on each of its arcs.",
          "- Leakage of thick-oxide cells is small (pA at tt). It is measured on the DC netlist of the",
          "  extraction (wire R merged, C left out; bench/char/sim.py dc_netlist), where round-off stays",
          "  below 0.001 pW; on the R-C netlist it was a few tenths of a pW.",
          "- Energies include the 10 fF load's share 0.5 C V^2 per transition: "
          + ", ".join(f"{c['name']} {0.5 * func.CLOAD * c['vdd'] ** 2 * 1e15:.1f} fJ" for c in corners)
          + "; the kit's figures include it at their own supply ("
          + ", ".join(f"{k} {0.5 * KIT_LOAD * 1e-12 * v ** 2 * 1e15:.1f} fJ" for k, v in
                      sorted({kk['lib'].replace('.lib', ''): kk['vdd'] for kk in kits.values()}.items()))
          + ").", ""]
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, out_path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=os.path.join(kit.ROOT, "build", "figures.md"))
    ap.add_argument("--corner", action="append")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    try:
        corners = [func.corner_by_name(c) for c in a.corner] if a.corner else kit.read_corners()
        cells = [e["name"] for e in kit.read_cell_list() if e["kind"] in ("logic", "storage")]
        jobs = [(c, k["name"]) for c in cells for k in corners]
        results = {}
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(measure, c, k): (c, k) for c, k in jobs}
            for fu in cf.as_completed(futs):
                r = fu.result()
                results[futs[fu]] = r
                arcs = "; ".join(f"{p}->{o} {v['d'] * 1e12:.1f} ps" for (p, o), v in r["arcs"].items())
                print(f"figures {r['cell']} {r['corner']}: {arcs}; leak {r['leak'] * 1e12:.3g} pW", flush=True)
        kits = {}
        for ours, ip, op, kc, kip, kop in PAIRS:
            for c in corners:
                if c["name"] in KIT_LIBS:
                    kits[(kc, c["name"])] = kit_cell(KIT_LIBS[c["name"]], kc, kip, kop)
        ordered = [results[j] for j in jobs]
        other = []
        for e in kit.read_cell_list():
            if e["kind"] not in ("tie", "decap"):
                continue
            for c in corners:
                work = func.prepare_dir(os.path.join(kit.ROOT, "build", "bench", "figures", e["name"], c["name"]))
                netlist, subckt = func.default_netlist(e["name"])
                fn = func.func_tie if e["kind"] == "tie" else func.func_decap
                fails, info, _ = fn(e["name"], netlist, subckt, c, work)
                other.append((e["name"], e["kind"], c["name"], info + (" - FAILS: " + "; ".join(fails) if fails else "")))
                print(f"figures {e['name']} {c['name']}: {info}", flush=True)
        write_report(ordered, kits, corners, a.out, sys.argv[1:], other)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"wrote {os.path.relpath(a.out, kit.ROOT)}")


if __name__ == "__main__":
    main()
