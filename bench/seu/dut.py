"""What the SEU bench knows about a device under test, all read from the project's files:

  cells/cells.list           which cells are laid out (storage cells = folders with a nodes list;
                             a folder not listed yet is a cell without layout)
  cells/<family>/nodes       storage nodes and the drain types on each
  cells/<family>/<family>.v  the Verilog model: pins, and the expected output of every state
  build/pex/<cell>.spice     the extracted netlist of a listed cell (ports in Magic's order, the
                             drain terminals of every storage node with their junction areas)
  cells/<family>/<family>.spice  the schematic of a cell not laid out yet, and the '* Polarity :'
                             header (the value of every storage node in terms of D)

States. The clock variable c drives every clock input (CLK, or CKA = CKB = c and
CKAN = CKBN = !c). A state (DATA, CLK) is written as: D = !DATA from t = 0 with c = 0, a
clock pulse (T1, T2) writes !DATA; D = DATA at TDD; c rises at T3; for CLK = 0 it falls
again at T4. The model then says, for each state, whether
the cell is transparent (flipping D moves the output) or holding. Flip-flops (no transparent
level): D stays DATA throughout (the paper's (DATA, CLK) states). Latches: in a holding
state D switches to !DATA at TD after the last clock edge, so the latch must ignore its
input (this is the state whose stored value is DATA); in a transparent state D stays DATA.
The strike starts at T0 in every state.
"""
import dataclasses
import os
import re
import shutil
import subprocess
import tempfile

import common
from common import kit

# Timeline (s). The opposite value is written first, so that every node's history is
# defined (a weak node, e.g. hvpplat's S3, is left where the last write put it):
#   T1 clock rises (writes !DATA), T2 clock falls, TDD D goes from !DATA to DATA, T3 clock
#   rises (writes DATA), T4 clock falls (CLK = 0 states), TD D flips to !DATA (latch holding
#   states; every state of the clock-net test), T0 strike onset.
# Every phase lasts about 3 ns: the slowest internal chain measured (hvseila_imp, schematic,
# ss: D -> Z reaches 90 % in 1.6 ns) must settle before the clock closes; the golden run
# checks every storage node against the polarity the schematic declares.
RAMP = 100e-12    # input edges (0-100 % linear)
# names of the clock-net test DUT of a flip-flop and of its planted one-chain copy (faults.py)
CLOCK_SUFFIX = "_clock"
ONECHAIN_SUFFIX = "_1chain"


# the looks after the strike onset (s), from the specification (tech/spec.tsv: seu.look1,
# seu.look2, seu.late1, seu.late2); engine.criterion_text() states what is judged at each
LOOKS = tuple(kit.spec(f"seu.{k}") * 1e-9 for k in ("look1", "look2", "late1", "late2"))


@dataclasses.dataclass(frozen=True)
class Timeline:
    name: str
    TD: float
    T0: float
    T1: float = 0.2e-9
    T2: float = 3.0e-9
    TDD: float = 3.1e-9
    T3: float = 6.0e-9
    T4: float = 9.0e-9

    @property
    def TC1(self):      # first look after the strike
        return self.T0 + LOOKS[0]

    @property
    def TC2(self):      # second look (settled: must agree with TC1)
        return self.T0 + LOOKS[1]

    @property
    def TSTOP(self):
        return self.TC2 + 0.02e-9

    @property
    def TL1(self):      # late looks, for a run not clean at TC1/TC2 with its output right at TC2 (engine.strike_run)
        return self.T0 + LOOKS[2]

    @property
    def TL2(self):
        return self.T0 + LOOKS[3]

    @property
    def TSTOPL(self):
        return self.TL2 + 0.02e-9


# the standard timeline: the strike 1.5 ns after the last clock edge of a CLK = 0 state
STD = Timeline("standard", TD=9.5e-9, T0=10.5e-9)
# the clock-net test of the flip-flops (cell_dut(..., clocks=True)): D flips to !DATA 0.3 ns
# after the falling edge of a CLK = 0 state (3.3 ns after the rising edge of a CLK = 1 state),
# and the strike waits 5.2 ns after the flip: the transparent latch has
# settled to the new D (V, N1, Z of the master are last: 1.4 ns after X1/X2 at ss on the
# schematics, reports/topology.md 5.7; on the extracted hvdff_rh1/rh2, V and Z were still
# 0.7-1.6 V from their rail 2.2 ns after the flip, at tt and ss: golden runs of
# `bench/seu/seu.py --plan check` on build/pex), so a clock glitch that opens the holding latch shows
CLOCK = Timeline("clock", TD=9.3e-9, T0=14.5e-9)


class DutError(kit.CheckError):
    pass


# ------------------------------------------------------------------ netlists
si = kit.spice_number  # a SPICE number with its scale suffix


def read_netlist(path, subckt=None):
    """(subckt name, ports, devices) of one subckt; device = (name, d, g, s, b, model, params)."""
    if not os.path.exists(path):
        raise DutError(f"netlist missing: {path}")
    text = open(path).read().replace("\n+", " ")
    name, ports, devs, inside = None, None, [], False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            if subckt is None or t[1] == subckt:
                if name is not None:
                    raise DutError(f"{path}: more than one .subckt (name the one to use)")
                name, ports, inside = t[1], [p for p in t[2:] if "=" not in p], True
            continue
        if k == ".ends":
            inside = False
            continue
        if inside and k[0] in "xm":
            if len(t) < 6:
                raise DutError(f"{path}: malformed device line '{line.strip()}'")
            params = {}
            for p in t[6:]:
                key, _, val = p.partition("=")
                params[key.lower()] = val
            devs.append((t[0], t[1], t[2], t[3], t[4], t[5], params))
    if name is None:
        raise DutError(f"{path}: no .subckt {subckt or ''}".rstrip())
    return name, ports, devs


def base_of(net):
    """Extracted sub-net 'S1.t2' / 'S1.n0' belongs to node 'S1'."""
    return net.split(".", 1)[0]


def drain_sites(path, subckt, nodes):
    """{node: {'nmos'|'pmos': (site net, junction area m2, devices)}}: for each storage node
    and drain type, the sub-net carrying the largest drain/source junction area of that type
    (the likeliest strike site; sub-nets of one node are joined by wire resistances of tens of
    ohms). Schematic netlists (no areas, no sub-nets): the node itself."""
    _, _, devs = read_netlist(path, subckt)
    acc = {}
    for name, d, g, s, b, model, params in devs:
        typ = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        if typ is None:
            continue
        for net, key in ((d, "ad"), (s, "as")):
            node = base_of(net)
            if node not in nodes:
                continue
            area = si(params[key]) if key in params else 0.0
            site = acc.setdefault(node, {}).setdefault(typ, {}).setdefault(net, [0.0, []])
            site[0] += area
            site[1].append(name)
    out = {}
    for node, types in acc.items():
        for typ, sites in types.items():
            net = max(sorted(sites), key=lambda n: sites[n][0])
            out.setdefault(node, {})[typ] = (net, sites[net][0], sites[net][1])
    return out


def read_polarity(path, cell):
    """{node: 0 if node = D, 1 if node = !D} from the schematic header line
    '* Polarity : X1 = X2 = N1 = !D ; Y = V = Z = D' (words before a chain are ignored)."""
    if not os.path.exists(path):
        raise DutError(f"schematic missing: {path}")
    text = None
    for line in open(path):
        m = re.match(r"^\*\s*Polarity\s*:(.*)$", line)
        if m:
            text = m.group(1)
            break
    if text is None:
        raise DutError(f"{path}: no '* Polarity :' header line (the storage nodes' values in each state come from it)")
    pol = {}
    for m in re.finditer(r"((?:\b\w+\s*=\s*)+)(!?)D\b", text):
        for n in re.findall(r"(\w+)\s*=", m.group(1)):
            pol[n] = 1 if m.group(2) else 0
    return pol


# ------------------------------------------------------------------ the Verilog model
def model_ports(path, cell):
    """(inputs, outputs) of the model's port list (kit.verilog_ports), in declaration order."""
    try:
        ports = kit.verilog_ports(path, cell)
    except kit.CheckError as e:
        raise DutError(f"{e} (the expected values of {cell} come from it)") from None
    if any(d == "inout" for d, _ in ports):
        raise DutError(f"{path}: an inout port of {cell} (the bench drives inputs and reads outputs)")
    return [p for d, p in ports if d == "input"], [p for d, p in ports if d == "output"]


def roles(inputs):
    """Input pin -> 'd' (the data input D), 'c' (clock) or 'cn' (complement clock)."""
    if "D" not in inputs:
        raise DutError(f"model inputs {inputs}: no data input D")
    out = {}
    for p in inputs:
        if p == "D":
            out[p] = "d"
        elif p.endswith("N") and p[:-1] in inputs:
            out[p] = "cn"
        else:
            out[p] = "c"
    if "c" not in out.values():
        raise DutError(f"model inputs {inputs}: no clock input")
    return out


def run_model(path, cell, ins, outs, steps, work):
    """Iverilog on the model; steps = [{pin: 0/1}]; returns the outputs after each step. The
    test bench and its compiled model go to a folder of this call's own under work (removed
    after), so that processes and threads loading the same cell at once (make check runs
    seu.py and the SEU tests side by side) never run each other's half-written files."""
    os.makedirs(work, exist_ok=True)
    own = tempfile.mkdtemp(prefix=f"tb_{cell}_", dir=work)
    try:
        return _run_model(path, cell, ins, outs, steps, own)
    finally:
        shutil.rmtree(own, ignore_errors=True)


def _run_model(path, cell, ins, outs, steps, work):
    tb = os.path.join(work, f"tb_{cell}.v")
    L = ["`timescale 1ns/1ps", "module tb;"]
    L += [f"  reg {p};" for p in ins] + [f"  wire {o};" for o in outs]
    L.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    L.append("  initial begin")
    for k, v in enumerate(steps):
        L.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins))
        L.append(f"    #10 $display(\"STEP {k} {' '.join(['%b'] * len(outs))}\", {', '.join(outs)});")
    L += ["    $finish;", "  end", "endmodule", ""]
    tmp = tb + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, tb)
    exe = tb[:-2] + ".vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", exe, tb, path], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0:
        raise DutError(f"iverilog failed on {path}: {p.stdout.strip().splitlines()[-1:]}")
    p = subprocess.run(["vvp", "-n", exe], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    got = {int(m.group(1)): m.group(2).split() for m in re.finditer(r"^STEP (\d+) (.*)$", p.stdout, re.M)}
    if p.returncode != 0 or len(got) != len(steps):
        raise DutError(f"vvp: model run of {cell} incomplete")
    return [{o: got[k][i].lower() for i, o in enumerate(outs)} for k in range(len(steps))]


def state_steps(role, data, clk, dflip):
    """Model input steps of a state, in the order of the timeline above: !DATA written
    (c 0 -> 1 -> 0), D -> DATA, DATA written (c -> 1 [-> 0]), optionally D -> !DATA."""
    def vec(d, c):
        return {p: (d if r == "d" else c if r == "c" else 1 - c) for p, r in role.items()}
    steps = [vec(1 - data, 0), vec(1 - data, 1), vec(1 - data, 0), vec(data, 0), vec(data, 1)]
    if clk == 0:
        steps.append(vec(data, 0))
    if dflip:
        steps.append(vec(1 - data, clk))
    return steps


def model_states(path, cell, work, dflip_all=False):
    """The four (DATA, CLK) states with their meaning and expected output, from the model.
    Returns (kind 'ff'|'latch', role map, output pin, [state dicts]). dflip_all (the
    clock-net test of a flip-flop): D flips to !DATA after the last clock edge in every state.
    State key 'polarity': whether every storage node must hold the value the schematic's
    polarity gives for DATA in the golden run; not where D was flipped while one latch of a
    flip-flop is transparent (CLK = 0: the master follows !DATA, the slave holds DATA, and
    which node belongs to which latch the polarity line does not say)."""
    ins, outs = model_ports(path, cell)
    if len(outs) != 1:
        raise DutError(f"{path}: want one output, model has {outs}")
    out = outs[0]
    role = roles(ins)
    transparent = {}
    for clk in (1, 0):
        moved = False
        for data in (0, 1):
            r = run_model(path, cell, ins, outs, state_steps(role, data, clk, True), work)
            if r[-1][out] != r[-2][out]:
                moved = True
        transparent[clk] = moved
    kind = "latch" if any(transparent.values()) else "ff"
    states = []
    for data, clk in ((0, 1), (1, 1), (1, 0), (0, 0)):
        hold = not transparent[clk]
        dflip = (kind == "latch" and hold) or (dflip_all and kind == "ff")
        r = run_model(path, cell, ins, outs, state_steps(role, data, clk, dflip), work)
        exp = r[-1][out]
        if exp not in ("0", "1"):
            raise DutError(f"{path}: model output {out} is '{exp}' in state (DATA={data}, CLK={clk})")
        states.append(dict(name=f"d{data}c{clk}", data=data, clk=clk, hold=hold, dflip=dflip,
                           expect=int(exp), polarity=not (kind == "ff" and dflip and clk == 0)))
    return kind, role, out, states


# ------------------------------------------------------------------ device under test
class Dut:
    """A netlist to simulate plus everything the bench needs to drive and judge it.

    name      label of the results (a cell name, or a planted-fault copy)
    includes  netlist files; subckt, ports: the top subckt and its port order
    drive     top port -> role ('d', 'c', 'cn'); out: the output port
    store     storage nodes checked after the strike: name -> net relative to the subckt
    strike    struck nodes: name -> {'nmos'|'pmos': site net relative to the subckt}
    states    from the model (model_states)
    tl        the Timeline (STD, or CLOCK for the clock-net test)
    weak      (node, value) pairs allowed to rest away from a rail in the golden run
    """

    def __init__(self, name, includes, subckt, ports, drive, out, store, strike, kind, states,
                 source, polarity, info=None, tl=STD, weak=()):
        self.name, self.includes, self.subckt, self.ports = name, includes, subckt, ports
        self.drive, self.out, self.store, self.strike = drive, out, store, strike
        self.kind, self.states, self.source, self.info = kind, states, source, info or {}
        self.tl = tl
        # storage nodes that may rest away from a rail: (node, value) pairs where the node has
        # no drain of the type that pulls it to that value (hvpplat's S3 holding 0: PMOS only,
        # the always-on pass device leaves it at a weak low)
        self.weak = set(weak)
        missing = [n for n in store if n not in polarity]
        if missing:
            raise DutError(f"{name}: storage node(s) {', '.join(missing)} have no declared polarity "
                           f"(schematic header '* Polarity :')")
        self.polarity = polarity
        for p in list(drive) + [out, "VDD", "VSS"]:
            if p not in ports:
                raise DutError(f"{name}: port {p} missing from .subckt {subckt} {' '.join(ports)}")

    def net(self, rel):
        """Top-level ngspice name of a net given relative to the DUT subckt."""
        return rel.lower() if rel in self.ports else "xdut." + rel.lower()


def read_nodes(path):
    if not os.path.exists(path):
        raise DutError(f"no storage-node list {path}")
    nodes = {}
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        bad = [w for w in t[1:] if w not in ("nmos", "pmos")]
        if len(t) < 2 or bad:
            raise DutError(f"{path}:{n}: want: node nmos|pmos [nmos|pmos]")
        nodes[t[0]] = set(t[1:])
    if not nodes:
        raise DutError(f"{path}: no storage nodes")
    return nodes




def entry_of(cell):
    """The cells.list row of a cell, or (for a cell not listed yet: no layout) a row naming its
    folder cells/<cell>/; an unknown name fails."""
    try:
        return kit.cell_entry(cell)
    except kit.CheckError:
        if os.path.isdir(os.path.join(kit.ROOT, "cells", cell)):
            return dict(name=cell, family=cell, kind="storage", listed=False)
        raise DutError(f"unknown cell '{cell}' (neither in cells/cells.list nor a folder cells/{cell}/)")


def storage_cells():
    """Every cell with a storage-node list: the listed ones in cells.list order, then the
    unlisted cell folders (not laid out yet) by name."""
    out = []
    for e in kit.read_cell_list():
        if os.path.exists(os.path.join(kit.ROOT, "cells", e["family"], "nodes")) and e["name"] not in out:
            out.append(e["name"])
    listed = {e["family"] for e in kit.read_cell_list()} | {e["name"] for e in kit.read_cell_list()}
    for d in sorted(os.listdir(os.path.join(kit.ROOT, "cells"))):
        if d not in listed and os.path.exists(os.path.join(kit.ROOT, "cells", d, "nodes")):
            out.append(d)
    return out


def netlist_of(cell, source="auto"):
    """(source, path, subckt or None) of the netlist a cell is simulated on.

    auto: a cell in cells/cells.list has a layout (the generator draws every listed cell), so
    it is simulated on its Magic extraction build/pex/<cell>.spice (the cell in its row
    context, R and C), which must exist (make pex); a cell not listed yet has no layout and
    is simulated on its hand-written schematic, marked 'schematic' in every output.
    'pex' / 'schematic' force one (schematic: development and comparison runs)."""
    e = entry_of(cell)
    listed = e.get("listed", True)
    if source == "auto":
        source = "pex" if listed else "schematic"
    if source == "pex":
        if not listed:
            raise DutError(f"{cell} is not in cells/cells.list: no layout, no extracted netlist")
        path = os.path.join(kit.ROOT, "build", "pex", cell + ".spice")
        if not os.path.exists(path):
            raise DutError(f"extracted netlist missing: {os.path.relpath(path, kit.ROOT)} (run make pex)")
        return "pex", path, None
    if source == "schematic":
        return "schematic", kit.family_file(e, ".spice"), cell
    raise DutError(f"unknown netlist source '{source}' (want auto, pex or schematic)")


def model_path(cell):
    """The path of the cell's own Verilog model cells/<family>/<family>.v."""
    own = kit.family_file(entry_of(cell), ".v")
    if os.path.exists(own):
        return own
    raise DutError(f"{cell}: no Verilog model ({os.path.relpath(own, kit.ROOT)}), needed for its expected outputs")


def weak_of(nodes):
    """(node, value) pairs a storage node cannot hold at a rail: a 0 without an NMOS drain, a
    1 without a PMOS drain on the node (cells/<cell>/nodes)."""
    return {(n, v) for n, types in nodes.items() for v, t in ((0, "nmos"), (1, "pmos")) if t not in types}


def clock_nets(devs, clock_ports):
    """The internal clock nets of a cell: the outputs of the inverters (a PMOS to VDD and an
    NMOS to VSS, same gate, same output net) whose gate is a clock port or, in turn, such an
    output (CLK -> CKN -> CK; CLK -> CKAN -> CKA, CLK -> CKBN -> CKB). Nets by base name, so
    an extracted netlist gives the same names. Returns them in the order found."""
    b = base_of
    drives = {}
    for name, d, g, s, _, model, _ in devs:
        typ = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
        rail = {"nmos": "VSS", "pmos": "VDD"}.get(typ)
        for out, other in ((b(d), b(s)), (b(s), b(d))):
            if typ and other == rail and out not in ("VDD", "VSS"):
                drives.setdefault((b(g), out), set()).add(typ)
    found, todo = [], list(clock_ports)
    while todo:
        g = todo.pop(0)
        for (gate, out), types in sorted(drives.items()):
            if gate == g and types == {"nmos", "pmos"} and out not in found and out not in clock_ports:
                found.append(out)
                todo.append(out)
    return found


def cell_dut(cell, source="auto", work=None, clocks=False):
    """The DUT of a cell, on the netlist netlist_of() chooses. clocks: the clock-net test of a
    flip-flop (named <cell>_clock): the struck nodes are its internal clock nets
    (clock_nets), D flips to !DATA after the last clock edge in every state, on the CLOCK
    timeline; every storage node and the output are judged as usual."""
    entry = entry_of(cell)
    fam = os.path.join(kit.ROOT, "cells", entry["family"])
    nodes = read_nodes(os.path.join(fam, "nodes"))
    source, path, subckt = netlist_of(cell, source)
    sub, ports, devs = read_netlist(path, subckt)
    sites = drain_sites(path, sub, set(nodes))
    for n, types in nodes.items():
        got = set(sites.get(n, {}))
        if got != types:
            raise DutError(f"{cell}: node {n}: cells/{entry['family']}/nodes says {sorted(types)}, "
                           f"the netlist {os.path.relpath(path, kit.ROOT)} has drains {sorted(got) or 'none'}")
    mp = model_path(cell)
    name = cell + CLOCK_SUFFIX if clocks else cell
    kind, role, out, states = model_states(mp, cell, work or common.build("seu", "model", name), dflip_all=clocks)
    info = {n: {t: s for t, s in sites[n].items()} for n in nodes}
    if clocks:
        if kind != "ff":
            raise DutError(f"{cell}: the clock-net test is for flip-flops (a latch's clocks are its pins)")
        cks = clock_nets(devs, [p for p, r in role.items() if r == "c"])
        if not cks:
            raise DutError(f"{cell}: no internal clock net found (no inverter chain from its clock pin)")
        csites = drain_sites(path, sub, set(cks))
        info = {n: {t: s for t, s in csites[n].items()} for n in cks}
    strike = {n: {t: s[0] for t, s in v.items()} for n, v in info.items()}
    pol = read_polarity(kit.family_file(entry, ".spice"), cell)
    return Dut(name, [path], sub, ports, role, out, {n: n for n in nodes}, strike, kind, states,
               source, pol, dict(sites=info, model=mp, nodes=nodes, netlist=path, cell=cell),
               tl=CLOCK if clocks else STD, weak=weak_of(nodes))
