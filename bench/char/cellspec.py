"""The structure of each cell's Liberty entry, from cells/cells.list, the LEF and the
Verilog model (model.py): pins, functions, three-state conditions, ff/statetable groups,
which timing arcs exist with which sense, which events (model states and flips) measure
them, leakage states, and the flip-flop constraint and pulse-width searches.

Both the characteriser (what to simulate) and the Liberty writer (what to write) use
this; the numbers come from simulation (char.py) or, for the freshness check, from the
committed Liberty read back (liberty.py)."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "checks"))
import kit  # noqa: E402
import lef_pins  # noqa: E402
import model as modelmod  # noqa: E402

PHYSICAL = ("decap", "tap", "fill")


def lef_sizes(path=None):
    """{macro or site name: (width, height)} in um from the LEF (default: the build's)."""
    path = path or os.path.join(kit.ROOT, "build", "views", "tuffslice_hv.lef")
    if not os.path.exists(path):
        raise kit.CheckError(f"LEF missing: {path} (run make first)")
    lef = lef_pins.read_lef_library(path)
    return {**lef["sites"], **{name: m["size"] for name, m in lef["macros"].items()}}


def shipped_cells():
    return [e["name"] for e in kit.read_cell_list() if e["shipped"]]


def when_text(names, values):
    return " & ".join(n if v else "!" + n for n, v in zip(names, values))


def nearest_state(m):
    """The state a variable's capacitance is measured from when no state flips it cleanly:
    the known state (else any) of the shortest path from power-up, the least of a tie."""
    return min(m.known_nodes() or m.nodes, key=lambda n: (len(m.nodes[n]), n))


class Spec:
    def __init__(self, cell, work=None, sizes=None):
        e = kit.cell_entry(cell)
        if not e["shipped"]:
            raise kit.CheckError(f"cell '{cell}' is not shipped (cells/cells.list): no Liberty for it")
        self.cell, self.kind, self.rows = cell, e["kind"], e["rows"]
        sizes = sizes if sizes is not None else lef_sizes()
        if cell not in sizes:
            raise kit.CheckError(f"no MACRO {cell} in the LEF")
        w, h = sizes[cell]
        self.area = round(w * h, 6)
        self.work = work or os.path.join(kit.ROOT, "build", "char", "work", "model", cell)
        self.m = None
        self.ins, self.outs = [], []
        self.functions, self.three_state = {}, {}
        self.ff = self.statetable = self.latch = self.seq = None
        self.clock_vars = set()
        self.arcs, self.events, self.caps, self.hidden = [], [], {}, {}
        self.leak, self.constraints, self.mpw = [], [], {}
        if self.kind in PHYSICAL:
            ins, outs = modelmod.model_ports(cell)
            if ins or outs:
                raise kit.CheckError(f"{cell} ({self.kind}) has pins in its model; want none")
            self.leak = [(None, None)]
            return
        m = self.m = modelmod.Model(cell, self.work)
        self.ins, self.outs = m.ins, m.outs
        if self.kind == "tie":
            if m.ins or len(m.outs) != 1:
                raise kit.CheckError(f"tie cell {cell}: want no input and one output")
            self.functions[m.outs[0]] = m.function(m.outs[0])
            if self.functions[m.outs[0]] not in ("0", "1"):
                raise kit.CheckError(f"tie cell {cell}: model output is not constant")
            self.leak = [(None, m.pins_of(0))]
            return
        if self.kind not in ("logic", "storage"):
            raise kit.CheckError(f"{cell}: no Liberty rule for kind '{self.kind}'")
        self._logic()

    # ------------------------------------------------------------------ logic and storage
    def _logic(self):
        m = self.m
        clock = m.clock() if self.kind == "storage" else None
        self.clock_vars = set()
        for o in m.outs:
            if m.is_combinational(o):
                self.functions[o] = m.function(o)
                self.three_state[o] = m.three_state(o)
            elif clock:
                cb, edge = clock
                ns = m.next_state(cb, edge, o)
                if self.ff and self.ff["next_state"] != ns:
                    raise kit.CheckError(f"{self.cell}: outputs with different next states")
                self.ff = {"clocked_on": m.var_text(cb, 1 if edge == "rise" else 0),
                           "next_state": ns, "clock": m.vars[cb][0], "edge": edge}
                self.clock_vars = {cb}
                self.seq = {"type": "ff", "var": cb, "clock": m.vars[cb][0], "edge": edge}
                self.functions[o] = "IQ"
            elif self.kind == "storage" and m.latch(o):
                lt = m.latch(o)
                data = m.vars[lt["data"]][0]
                self.latch = {"enable": lt["enable"], "data_in": ("!" if lt["inv"] else "") + data}
                if self.seq and self.seq.get("latch") != self.latch:
                    raise kit.CheckError(f"{self.cell}: outputs with different latch functions")
                self.clock_vars = set(lt["vars"])
                if len(lt["vars"]) != 1:
                    raise kit.CheckError(f"{self.cell}: latch enable over {len(lt['vars'])} independent inputs; "
                                         "setup/hold need one enable variable")
                ev = lt["vars"][0]
                # the closing edge of the enable (primary pin) ends transparency
                self.seq = {"type": "latch", "var": ev, "clock": m.vars[ev][0],
                            "edge": "fall" if lt["open"][ev] else "rise", "open": lt["open"][ev],
                            "data": lt["data"], "inv": lt["inv"], "latch": self.latch}
                self.functions[o] = "IQ"
            else:
                if self.kind == "storage":
                    raise kit.CheckError(f"{self.cell}: storage output {o} is neither edge-triggered nor a latch "
                                         "in its model")
                if self.statetable:
                    raise kit.CheckError(f"{self.cell}: more than one state-holding output")
                self.statetable = {"out": o, "rows": m.statetable(o)}
                self.functions[o] = None
        if self.seq:
            for o in m.outs:
                if self.functions[o] != "IQ":
                    raise kit.CheckError(f"{self.cell}: sequential cell with a combinational output {o}")
        self._arcs()
        self._caps_hidden()
        self._leakage()
        if self.seq:
            self._seq_checks()

    def related(self, var, edge):
        """[(pin, its edge)] of every pin of input variable var when its primary moves `edge`."""
        flip = {"rise": "fall", "fall": "rise"}
        return [(p, flip[edge] if self.m.pol[p] else edge) for p in self.m.vars[var]]

    # -- every pin of a variable carries the numbers measured on its primary
    def clock_pins(self):
        """[(pin, its edge)] of the clock (enable) variable at the capture (closing) edge."""
        return self.related(self.seq["var"], self.seq["edge"]) if self.seq else []

    def mpw_keys(self, level):
        """Number keys of a pulse-width measurement of the clock variable's primary at
        `level` ('high'|'low'): one per pin of the variable, at that pin's own level."""
        other = {"high": "low", "low": "high"}
        return [f"mpw/{p}/{other[level] if self.m.pol[p] else level}" for p in self.m.vars[self.seq["var"]]]

    def constraint_keys(self, entry, kind, dedge):
        """Number keys of one setup/hold table measured on the primaries (data edge dedge):
        one per data pin x clock pin, at the data pin's own edge."""
        return [f"constraint/{dp}/{rp}/{kind}/{de}" for dp, de in self.related(entry["var"], dedge)
                for rp, _ in self.clock_pins()]

    def _arcs(self):
        """Group the model's output-changing flips into Liberty timing groups."""
        m = self.m
        groups, events = {}, {}
        for b, in_edge, o, a, z, node in m.transitions():
            clocked = b in self.clock_vars
            if a in "01" and z in "01":
                typ, out_edge, mode = "combinational", ("rise" if z == "1" else "fall"), "drive"
            elif a == "z":
                typ, out_edge, mode = "three_state_enable", ("rise" if z == "1" else "fall"), "enable"
            else:
                typ, out_edge, mode = "three_state_disable", ("rise" if a == "0" else "fall"), "disable"
            key = (node, b)
            ev = events.setdefault(key, {"node": node, "var": b, "path": m.nodes[node], "outs": {}})
            ev["outs"][o] = (mode, a, z)
            for rel, edge in self.related(b, in_edge):
                t = f"{'rising' if edge == 'rise' else 'falling'}_edge" if clocked and typ == "combinational" else typ
                g = groups.setdefault((o, rel, t), {"out": o, "related": rel, "type": t, "edges": {}})
                g["edges"].setdefault(out_edge, []).append((key, edge))
        self.events = list(events.values())
        self.event_index = {(e["node"], e["var"]): i for i, e in enumerate(self.events)}
        for key in sorted(groups, key=lambda k: (m.outs.index(k[0]), m.ins.index(k[1]), k[2])):
            g = groups[key]
            pairs = {(ie, oe) for oe, lst in g["edges"].items() for _, ie in lst}
            if g["type"] in ("combinational",):
                same = {ie == oe for ie, oe in pairs}
                g["sense"] = "positive_unate" if same == {True} else "negative_unate" if same == {False} else "non_unate"
            elif g["type"].startswith("three_state"):
                ins = {ie for ie, _ in pairs}
                g["sense"] = "positive_unate" if ins == {"rise"} else "negative_unate" if ins == {"fall"} else "non_unate"
            else:
                g["sense"] = None
            g["power"] = g["type"] != "three_state_disable"
            self.arcs.append(g)

    def _caps_hidden(self):
        """Pin capacitance: every state (input vector, outputs) from which the pin's
        variable can flip, the worst is kept (char.py). One run flips the variable and flips
        it back, so it measures from its state and from the one the flip leads to:
        caps = {variable: [paths]} covers every such state as the start of an edge.
        Hidden power: every state in which a flip of each edge of each input changes no
        output (the worst is kept): hidden = {pin: {edge: {"var", "paths"}}}."""
        m = self.m
        order = sorted(m.edges, key=lambda e: (len(m.nodes[e[0]]), e[0][0], e[0][1], e[1]))

        def flips(node, k):
            return "x" not in node[1] and "x" not in m.edges[(node, k)][1]
        for b in range(len(m.vars)):
            covered, paths = set(), []
            for node, k in order:
                if k != b or node in covered or not flips(node, b):
                    continue
                covered.add(node)
                after = m.edges[(node, b)]
                if flips(after, b):
                    covered.add(after)
                paths.append(m.nodes[node])
            if not paths:
                paths.append(m.nodes[nearest_state(m)])
            self.caps[b] = paths
        for pin in m.ins:
            b = m.var_of(pin)
            hid = {}
            for node, k in order:
                if k != b or not flips(node, b) or m.edges[(node, k)][1] != node[1]:
                    continue
                level = m.pins_of(node[0])[pin]
                edge = "rise" if level == 0 else "fall"
                hid.setdefault(edge, {"var": b, "paths": []})["paths"].append(m.nodes[node])
            if len(hid) == 2:
                self.hidden[pin] = hid

    def _leakage(self):
        m = self.m
        stateful = [o for o in m.outs if self.functions.get(o) in (None, "IQ")]
        seen = set()
        for node in sorted(m.known_nodes(), key=lambda n: (n[0], n[1])):
            p = m.pins_of(node[0])
            names = list(m.ins)
            vals = [p[n] for n in m.ins]
            for o in stateful:
                names.append(o)
                vals.append(int(node[1][m.outs.index(o)]))
            w = when_text(names, vals)
            if w in seen:
                continue
            seen.add(w)
            self.leak.append((w, {"path": m.nodes[node], "held": bool(stateful), "pins": p,
                                  "outs": dict(zip(m.outs, node[1]))}))
        self.leak.sort(key=lambda x: x[0])

    def _seq_checks(self):
        """Setup/hold of every data input against the clock (flip-flop: the active edge) or
        the enable (latch: the closing edge), and the minimum pulse widths, from the model:
        the states from which the data input's flip before/after that edge decides Q.
        Entries: {"var", "pin", "related", "setup"|"hold": {data edge: {"path", "q_new"}}};
        mpw: {"high"|"low": [{"path", "q_new"}]} (levels of the clock's primary pin): every
        state from which such a pulse completes a capture that changes Q, whichever value it
        captures (char.py keeps the widest)."""
        m, sq = self.m, self.seq
        cb, j = sq["var"], 0
        known = sorted(m.known_nodes(), key=lambda n: (len(m.nodes[n]), n))

        def lvl(vec, k):
            return (vec >> k) & 1

        def q(n):
            return int(n[1][j])
        for b, group in enumerate(m.vars):
            if b == cb or (sq["type"] == "latch" and b != sq["data"]):
                continue
            entry = {"var": b, "pin": group[0], "related": sq["clock"]}
            for kind in ("setup", "hold"):
                for dedge in ("rise", "fall"):
                    dv0 = 0 if dedge == "rise" else 1
                    sel = None
                    for n in known:
                        if lvl(n[0], b) != dv0:
                            continue
                        if sq["type"] == "ff":
                            if lvl(n[0], cb) == (1 if sq["edge"] == "rise" else 0):
                                continue          # the clock is at its level before the active edge
                            if kind == "setup":   # data flips, then the clock captures it
                                after = m.edges[(n, b)]
                                if "x" in after[1] or "x" in m.edges[(after, cb)][1]:
                                    continue
                                qn = q(m.edges[(after, cb)])
                            else:                 # the clock captures, then the data flips
                                cap = m.edges[(n, cb)]
                                if "x" in cap[1] or "x" in m.edges[(m.edges[(n, b)], cb)][1]:
                                    continue
                                qn = q(cap)
                                if q(m.edges[(m.edges[(n, b)], cb)]) == qn:
                                    continue      # the data flip must matter
                            if qn != q(n):
                                sel = (n, qn)
                                break
                        else:
                            if lvl(n[0], cb) != sq["open"]:
                                continue          # transparent: Q follows D
                            # setup: the new data must be held; hold: the old one
                            sel = (n, (1 - dv0) ^ sq["inv"] if kind == "setup" else dv0 ^ sq["inv"])
                            break
                    if sel is None:
                        raise kit.CheckError(f"{self.cell}: no state makes {group[0]} {dedge} decide "
                                             f"{self.outs[0]} for {kind}")
                    entry.setdefault(kind, {})[dedge] = {"path": m.nodes[sel[0]], "q_new": sel[1]}
            self.constraints.append(entry)
        # pulse widths: a pulse of the clock (enable) that must complete a capture changing Q
        levels = (1, 0) if sq["type"] == "ff" else (sq["open"],)
        for level in levels:
            sel = []
            for n in known:
                if lvl(n[0], cb) == level:
                    continue                       # the pulse starts from the other level
                mid = m.edges[(n, cb)]
                end = m.edges[(mid, cb)]
                if "x" in mid[1] or "x" in end[1]:
                    continue
                if q(end) != q(n):
                    sel.append({"path": m.nodes[n], "q_new": q(end)})
            if not sel:
                raise kit.CheckError(f"{self.cell}: no state for the {'high' if level else 'low'} pulse width")
            self.mpw["high" if level else "low"] = sel
