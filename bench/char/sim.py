"""ngspice benches of the characteriser, all on the extracted netlist build/pex/<cell>.spice
(subcircuit name and port order read from its .subckt line).

Conventions (stated once, used by the Liberty writer and checks/libchar.py):
  input slew       10-90 % of VDD, applied as a linear ramp of slew / 0.8 (0-100 %)
  delay            50 % of the input to 50 % of the output
  output slew      10-90 % of the output swing
  load             a capacitor to ground on the measured output at the table load; every
                   other output of the cell at CAP_LOAD (hvdcb_x2: one run per output)
  pre-sequence     the model's path from power-up to the measured state, one vector per
                   STEP_PRE with edges of PRE_RAMP; the measured edge follows it. Tables
                   and hidden power run the path once per load and restart every point
                   from its state RESTART_LEAD before the edge (path_states: every node's
                   voltage as .ic), instead of simulating the path again for each point
  three-state      enable: the output is held at the opposite level by a switch (10 Ohm) that
                   opens 1 ns before the edge; disable: a 10 kOhm resistor pulls toward the
                   opposite rail, the delay ends when the output has moved 10 % of VDD from
                   its level before the edge; its transition is 10-90 % of the swing from
                   that level to the pulling rail (a pass gate sits off the rail against it)
  energy           -VDD * integral of I(VDD) from the edge to the end of the run, less the
                   static current at its end (mean over its last STATIC_LAST) over that
                   time; internal energy = that minus C * VDD^2 per rising output (C its
                   load), split evenly over the outputs that switch in the event
  pin capacitance  every pin of the input's variable moves (pins that move as one move
                   together); the charge each pin's own source delivers / VDD
One ngspice process per job (tables and hidden power: one for the path, one per load for
the points); inside it the table points run as a loop (alterparam/reset).
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import spice  # noqa: E402
from spice import kit  # noqa: E402

# Table indices (ns, pF): 6 x 6 NLDM, 5 x 5 constraints.
SLEWS = [0.02, 0.06, 0.15, 0.4, 1.0, 2.5]
LOADS = [0.002, 0.005, 0.012, 0.03, 0.075, 0.18]
C_SLEWS = [0.02, 0.15, 0.4, 1.0, 2.5]
CAP_SLEW, CAP_LOAD = 0.15, 0.012     # pin capacitance and hidden power: input slew, output load;
                                     # CAP_LOAD is also the load of every output a table is not of
MPW_SLEW = 0.15                      # clock slew of the minimum pulse width search
STEP_PRE = 8e-9                      # pre-sequence step (delay, power, capacitance, leakage)
STEP_FF = 3e-9                       # pre-sequence step of setup/hold/pulse searches (light load)
PRE_RAMP = 50e-12
R_PULL = 10e3
TMAX = 100e-12                       # largest time step (LTE control with trtol=1, reltol=1e-4 does the rest)
TMAX_FF = 100e-12                    # of the setup/hold/pulse-width searches
FAR = 4e-9                           # setup/hold: data this far from the clock passes
PUSHOUT = 1.10                       # setup/hold: clock-to-Q may grow by 10 % at most
BISECT_RES = 2e-12                   # bisection ends when the interval is below 2 ps
CAP_RELTOL = 1e-6                    # pin capacitance of a three-state cell: reltol of its runs
STATIC_LAST = 1e-9                   # energies: the static current is the mean over the window's last 1 ns
RESTART_LEAD = 2e-9                  # tables and hidden power: each run restarts this long before its edge
                                     # from the state its path left (path_states)


class SimError(kit.CheckError):
    pass


def corner(name):
    for c in kit.read_corners():
        if c["name"] == name:
            return c
    raise kit.CheckError(f"unknown corner '{name}' (not in tech/corners.tsv)")


PEX = os.path.join(kit.ROOT, "build", "pex")
NETDIR = PEX          # char.py points this at its snapshot of the extracted netlists


def netlist(cell, alone=False):
    """(path, subckt name, ports) of the extracted netlist of cell (in NETDIR)."""
    kit.cell_entry(cell)
    path = os.path.join(NETDIR, cell + (".alone.spice" if alone else ".spice"))
    if not os.path.exists(path):
        raise kit.CheckError(f"extracted netlist missing: {kit.shown(path)} (run python3 checks/pex.py {cell})")
    text = open(path).read().replace("\n+", " ")
    subs = [l.split() for l in text.splitlines() if l.lower().startswith(".subckt")]
    if len(subs) != 1 or len(subs[0]) < 2 or not re.search(r"^\.ends", text, re.M | re.I):
        raise kit.CheckError(f"{kit.shown(path)}: malformed netlist (want one .subckt ... .ends)")
    return path, subs[0][1], [p for p in subs[0][2:] if "=" not in p]


def workdir(*parts):
    """build/char/work/<parts>, prepared for ngspice by bench/spice.py (the kit's .spiceinit
    and one thread per ngspice process: with OpenMP threads, parallel jobs ran 20x slower)."""
    return spice.prepare_dir(os.path.join(kit.ROOT, "build", "char", "work", *parts))


CACHE = None          # char.py: folder of results by deck hash (resume); the checks leave it off
CACHE_READ = True     # char.py --fresh: simulate everything, still store the results


def deck_key(text):
    """Hash of a deck with the contents of the netlist it includes."""
    import hashlib
    h = hashlib.sha256(text.encode())
    for m in re.finditer(r"^\.include (\S+)", text, re.M):
        with open(m.group(1), "rb") as f:
            h.update(f.read())
    return h.hexdigest()


def run(deck, text, raws=()):
    """Write and run one deck; return {name: value} of its meas and RES lines, and for each
    ascii raw file of `raws` the deck writes (beside it) every node voltage of its last
    point as {"<raw>|<node>": V}. With CACHE set, a deck run before (same text, same
    included netlist) returns its stored result. No wall-clock limit, as bench/spice.py's
    run."""
    import json
    key = None
    if CACHE:
        key = os.path.join(CACHE, deck_key(text) + ".json")
        if CACHE_READ and os.path.exists(key):
            with open(key) as f:
                return json.load(f)
    with open(deck, "w") as f:
        f.write(text)
    for r in raws:   # a file of an earlier run is not read as this run's
        if os.path.exists(os.path.join(os.path.dirname(deck), r)):
            os.remove(os.path.join(os.path.dirname(deck), r))
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=os.path.dirname(deck), env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = p.stdout
    with open(deck[:-3] + ".log", "w") as f:
        f.write(out)
    bad = [l for l in out.splitlines() if re.match(r"^\s*(Error|.*fatal)", l, re.I)
           and not re.search(r"measure|out of interval", l)]
    if p.returncode != 0 or bad or "RES done" not in out:
        tail = (bad or out.strip().splitlines()[-3:])[:3]
        raise SimError(f"ngspice failed on {deck}: {' | '.join(tail)}")
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^RES (\S+) ([-+0-9.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for r in raws:
        last = spice.read_last_point(os.path.join(os.path.dirname(deck), r))
        if last is None:
            raise SimError(f"ngspice wrote no readable {r} beside {deck}")
        vals.update({f"{r}|{n.lower()}": v for n, v in last.items() if n != "time"})
    if key:
        os.makedirs(CACHE, exist_ok=True)
        with open(key + ".tmp", "w") as f:
            json.dump(vals, f)
        os.replace(key + ".tmp", key)
    return vals


# ------------------------------------------------------------------ deck pieces
class Bench:
    def __init__(self, cell, corner_name, model):
        self.cell = cell
        self.c = corner(corner_name)
        self.vdd = self.c["vdd"]
        self.m = model
        self.net, self.sub, self.ports = netlist(cell)
        need = set(model.ins + model.outs + ["VDD", "VSS"])
        if set(self.ports) != need:
            raise kit.CheckError(f"{self.net}: ports {self.ports} differ from the model's pins + VDD VSS")

    def head(self, title, params, net=None):
        """Deck head on the extracted netlist (net: another netlist of the same subcircuit)."""
        L = [f"* {self.cell} {self.c['name']}: {title}", f".lib cornerMOShv.lib {self.c['section']}",
             f".temp {self.c['temp']}", f".include {net or self.net}"]
        L += [f".param {k}={v:.6g}" for k, v in params.items()]
        L += [f"Vdd VDD 0 {self.vdd}", "Vss VSS 0 0", f"XDUT {' '.join(self.ports)} {self.sub}",
              ".model swpre sw vt=0.5 vh=0.05 ron=10 roff=1e15", ".option method=gear trtol=1 reltol=1e-4"]
        return L

    def sources(self, path, final=None, ramp="rr", tf="tf", extra=None, step=STEP_PRE):
        """PWL sources: path = [pin vectors] one per STEP_PRE; final = {pin: level} moved at
        {tf} over {ramp}; extra = {pin: [(time expr, ramp expr, level)]} later edges."""
        L = []
        for p in self.m.ins:
            pts = [("0", path[0][p] * self.vdd)]
            lvl = path[0][p]
            for k in range(1, len(path)):
                if path[k][p] != lvl:
                    t = k * step
                    pts += [(f"{t:.6g}", lvl * self.vdd), (f"{t + PRE_RAMP:.6g}", path[k][p] * self.vdd)]
                    lvl = path[k][p]
            edges = []
            if final and p in final and final[p] != lvl:
                edges.append((tf, ramp, final[p]))
            edges += (extra or {}).get(p, [])
            for t, r, new in edges:
                pts += [(f"{{{t}}}", lvl * self.vdd), (f"{{{t}+{r}}}", new * self.vdd)]
                lvl = new
            L.append(f"V{p} {p} 0 PWL(" + " ".join(f"{t} {v:g}" for t, v in pts) + ")")
        return L

    def moves(self, var, edges):
        """`extra` of sources(): every pin of input variable var follows its primary, which
        moves at each (time expr, ramp expr, level) of edges."""
        return {p: [(t, r, lv ^ self.m.pol[p]) for t, r, lv in edges] for p in self.m.vars[var]}

    def loads(self, outs, val="cl"):
        """The load `val` on each output of outs, CAP_LOAD on every other output of the cell."""
        return [f"CL_{o} {o} 0 {{{val}}}" if o in outs else f"CL_{o} {o} 0 {CAP_LOAD * 1e-12:g}" for o in self.m.outs]


def point_cmds(params):
    return [f"alterparam {k} = {v:.6g}" for k, v in params.items()] + ["reset"]


# ------------------------------------------------------------------ delay/slew/energy tables
def event_table(b, path, var, outs, points, work, tag, loaded=None):
    """The flip of variable `var` after `path`, at each (slew ns, load pF) of points, with
    output `loaded` (default: the only output of the cell) at the point's load and every
    other output at CAP_LOAD. outs = {output: (mode, from, to)} of the outputs the flip
    moves, with mode drive|enable|disable and levels '0'|'1'|'z'. The path runs once per
    load (path_states) and every point restarts from its state RESTART_LEAD before the edge.
    Returns [{out: {'delay', 'slew', 'energy'}}] in ns and pJ, one per point, of `loaded`."""
    m = b.m
    vdd, h = b.vdd, b.vdd / 2
    pin = m.vars[var][0]
    last = path[-1]
    final = {p: 1 - last[p] for p in m.vars[var]}
    in_dir = "RISE" if final[pin] else "FALL"
    if loaded is None:
        if len(m.outs) != 1:
            raise kit.CheckError(f"{b.cell}: {len(m.outs)} outputs; say which one the table is of")
        loaded = m.outs[0]
    if loaded not in outs:
        raise kit.CheckError(f"{b.cell}: {tag}: the flip does not move output {loaded}")
    outs = dict(outs)

    def window(slew, load):   # from the edge to the end of the run (s)
        return slew * 1e-9 / 0.8 + 4e-9 + 1e5 * load * 1e-12 + (3e-9 if b.c["name"] == "ss" else 0)

    def fixtures(tf):   # the loads, and the hold and pull of three-state outputs, for an edge at tf
        L = b.loads([loaded])
        for o, (mode, a, z) in outs.items():
            if mode == "enable":   # hold the floating output at the level opposite to the new one
                L += [f"VPRE_{o} PRE_{o} 0 {vdd if z == '0' else 0}",
                      f"VSWC_{o} SWC_{o} 0 PWL(0 1 {tf - 1e-9:.6g} 1 {tf - 0.9e-9:.6g} 0)",
                      f"S_{o} {o} PRE_{o} SWC_{o} 0 swpre"]
            elif mode == "disable":
                L += [f"VPULL_{o} PULL_{o} 0 {vdd if a == '0' else 0}", f"RPULL_{o} {o} PULL_{o} {R_PULL:g}"]
        return L
    loads = list(dict.fromkeys(load for _, load in points))   # each load once, in the order of points
    states = path_states(b, path, fixtures(len(path) * STEP_PRE), loads, work, tag)
    tf = RESTART_LEAD
    vals = {}
    for j, (load, ic) in enumerate(zip(loads, states)):
        L = b.head(f"flip of {pin} after {len(path)} vectors, restarted {RESTART_LEAD * 1e9:g} ns before it"
                   + (f", {loaded} loaded" if len(m.outs) > 1 else ""), {"tf": tf, "rr": 1e-10, "cl": load * 1e-12})
        L += b.sources([last], final) + fixtures(tf) + ic + [".control"]
        for k, (slew, ld) in enumerate(points):
            if ld != load:
                continue
            ramp = slew * 1e-9 / 0.8
            tstop = tf + window(slew, load)
            L += point_cmds({"rr": ramp})
            L.append(f"tran 1p {tstop:.6g} 0 {TMAX:g}")
            td = f"TD={tf - 1e-12:.6g}"
            o, (mode, a, z) = loaded, outs[loaded]
            n = f"p{k}_{o}".lower()
            trig = f"TRIG v({pin}) VAL={h:g} {in_dir}=1 {td}"
            if mode == "disable":
                up = a == "0"
                L.append(f"meas tran {n}_v0 FIND v({o}) AT={tf:.6g}")
                L.append(f"let {n}_thr = {n}_v0 {'+' if up else '-'} {0.1 * vdd:g}")
                L.append(f"meas tran {n}_d {trig} TARG v({o}) VAL=$&{n}_thr {'RISE' if up else 'FALL'}=1 {td}")
                # transition: 10 % to 90 % of the swing from the level before the edge to the
                # pulling rail (a pass gate holds its output off the rail against the pull)
                rail = vdd if up else 0
                L.append(f"let {n}_v1 = {n}_v0 + 0.1 * ({rail:g} - {n}_v0)")
                L.append(f"let {n}_v2 = {n}_v0 + 0.9 * ({rail:g} - {n}_v0)")
                d = "RISE" if up else "FALL"
                L.append(f"meas tran {n}_s TRIG v({o}) VAL=$&{n}_v1 {d}=1 {td} TARG v({o}) VAL=$&{n}_v2 {d}=1 {td}")
            else:
                d = "RISE" if z == "1" else "FALL"
                lo, hi = 0.1 * vdd, 0.9 * vdd
                L.append(f"meas tran {n}_d {trig} TARG v({o}) VAL={h:g} {d}=1 {td}")
                v1, v2 = (lo, hi) if z == "1" else (hi, lo)
                L.append(f"meas tran {n}_s TRIG v({o}) VAL={v1:g} {d}=1 {td} TARG v({o}) VAL={v2:g} {d}=1 {td}")
            L.append(f"meas tran p{k}_q INTEG i(vdd) FROM={tf:.6g} TO={tstop:.6g}")
            L.append(f"meas tran p{k}_is AVG i(vdd) FROM={tstop - STATIC_LAST:.6g} TO={tstop:.6g}")
            L.append("destroy all")
        L += ["echo \"RES done 1\"", ".endc", ".end", ""]
        vals.update(run(os.path.join(work, f"{tag}_l{j}.sp"), "\n".join(L)))
    res = []
    for k, (slew, load) in enumerate(points):
        e_sup = event_energy(vals, f"p{k}", window(slew, load), vdd, tag)
        switching = [o for o, (mode, a, z) in outs.items() if mode != "disable"]
        rising = [o for o in switching if outs[o][2] == "1"]
        e_int = e_sup - sum((load if o == loaded else CAP_LOAD) for o in rising) * 1e-12 * vdd ** 2
        o, (mode, a, z) = loaded, outs[loaded]
        n = f"p{k}_{o}".lower()
        r = {o: {"delay": need(vals, f"{n}_d", tag) * 1e9, "slew": need(vals, f"{n}_s", tag) * 1e9}}
        if mode != "disable":
            r[o]["energy"] = e_int / len(switching) * 1e12
        res.append(r)
    return res


def path_states(b, path, fixtures, loads, work, tag):
    """The state `path` leaves RESTART_LEAD before the measured edge (at len(path) x
    STEP_PRE), for each load (pF) of `loads` on {cl}: one transient of the path per load
    with the measuring deck's loads and switches (`fixtures`), and from its last point the
    .ic line of every node that no source drives (the models' internal nodes, with '#',
    are left to the operating point). Returns [[.ic line]] per load. A measuring run
    restarts from it and simulates its edge only. Per load: a floating output drifts at a
    rate its load sets (hvcel2_x1 holding Y against mixed inputs: one path at 0.012 pF for
    every load moved its delays at 0.18 pF by 14 %)."""
    tsnap = len(path) * STEP_PRE - RESTART_LEAD
    L = b.head(f"path to the state of {tag}", {"cl": 1e-14}) + b.sources(path) + fixtures
    L += [".control", "set filetype=ascii"]
    raws = []
    for k, load in enumerate(loads):
        raws.append(f"{tag}_path{k}.raw")
        # results before tstart are not stored (the raw file holds the last points only);
        # the time steps are those of a run from 0 (the same last point to the last digit)
        L += point_cmds({"cl": load * 1e-12}) + [f"tran 1p {tsnap:.6g} {tsnap - 1e-11:.6g} {TMAX:g}",
                                                  f"write {raws[-1]}", "destroy all"]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}_path.sp"), "\n".join(L), raws)
    driven = {l.split()[1].lower() for l in L if l[:1] in "Vv" and len(l.split()) > 2}
    out = []
    for r in raws:
        snap = {k.split("|", 1)[1]: v for k, v in vals.items() if k.startswith(r + "|")}
        out.append([f".ic v({n})={v:.9g}" for n, v in sorted(snap.items()) if "#" not in n and n not in driven])
    return out


def event_energy(vals, name, window, vdd, tag):
    """Supply energy (J) of an event: -VDD x the integral of I(VDD) over its window (meas
    <name>_q) less the static supply current at the window's end (meas <name>_is, the mean
    over its last STATIC_LAST) over the whole window: a state's static current is leakage,
    not energy of the event (hvpplat holding 0 draws some 30 uA at tt for microseconds
    after the write, 0.6 pJ over a 6 ns window)."""
    return -vdd * (need(vals, f"{name}_q", tag) - need(vals, f"{name}_is", tag) * window)


def need(vals, key, tag):
    if key not in vals:
        raise SimError(f"{tag}: measurement {key} missing (no crossing: see build/char/work for the log)")
    return vals[key]


# ------------------------------------------------------------------ pin capacitance, hidden power
def pin_charge(b, path, var, work, tag):
    """Input variable `var` (every pin of it: pins that move as one move together) flips
    after `path` (slew CAP_SLEW, outputs loaded CAP_LOAD) and flips back 10 ns later: the
    input capacitance (pF) of each pin at each of its two edges, the charge its own source
    delivers over the 10 ns from the edge / VDD. Returns {pin: {"rise": pF, "fall": pF}}."""
    last = path[-1]
    pins = b.m.vars[var]
    prim = pins[0]
    tf = len(path) * STEP_PRE
    t2 = tf + 10e-9
    r = CAP_SLEW * 1e-9 / 0.8
    L = b.head(f"input charge of {' '.join(pins)}", {"tf": tf, "t2": t2, "rr": r, "cl": CAP_LOAD * 1e-12})
    if any(b.m.three_state(o) for o in b.m.outs):
        # reltol CAP_RELTOL: a three-state output that floats from power-up (hvtg_x1, C low)
        # sits at a flat leakage balance, and at reltol 1e-4 the operating point stopped far
        # from it (1.91 V instead of 0.69 V at ff), which moved C's capacitance by 5 %
        L = [x.replace("reltol=1e-4", f"reltol={CAP_RELTOL:g}") for x in L]
    v0 = last[prim]
    L += b.sources(path, {p: 1 - last[p] for p in pins}, extra=b.moves(var, [("t2", "rr", v0)]))
    L += b.loads(b.m.outs)
    L += [".control", f"tran 1p {t2 + 10e-9:.6g} 0 {TMAX:g}"]
    for k, p in enumerate(pins):
        L += [f"meas tran q1_{k} INTEG i(v{p}) FROM={tf:.6g} TO={t2:.6g}",
              f"meas tran q2_{k} INTEG i(v{p}) FROM={t2:.6g} TO={t2 + 10e-9:.6g}"]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    out = {}
    for k, p in enumerate(pins):
        first = "rise" if last[p] == 0 else "fall"
        other = "fall" if first == "rise" else "rise"
        out[p] = {first: abs(need(vals, f"q1_{k}", tag)) / b.vdd * 1e12,
                  other: abs(need(vals, f"q2_{k}", tag)) / b.vdd * 1e12}
    return out


def hidden_energy(b, path, var, work, tag):
    """Supply energy (pJ) of a flip of `var` after `path` that changes no output, at each
    input slew of SLEWS (outputs loaded CAP_LOAD), restarted from the path's state
    RESTART_LEAD before the edge (path_states)."""
    m = b.m
    pin = m.vars[var][0]
    last = path[-1]
    final = {p: 1 - last[p] for p in m.vars[var]}
    [ic] = path_states(b, path, b.loads(m.outs), [CAP_LOAD], work, tag)
    tf = RESTART_LEAD
    L = b.head(f"hidden power of {pin}, restarted {RESTART_LEAD * 1e9:g} ns before the edge",
               {"tf": tf, "rr": 1e-10, "cl": CAP_LOAD * 1e-12})
    L += b.sources([last], final) + b.loads(m.outs) + ic + [".control"]
    for k, s in enumerate(SLEWS):
        ramp = s * 1e-9 / 0.8
        tstop = tf + ramp + 6e-9
        L += point_cmds({"rr": ramp}) + [f"tran 1p {tstop:.6g} 0 {TMAX:g}",
                                         f"meas tran h{k}_q INTEG i(vdd) FROM={tf:.6g} TO={tstop:.6g}",
                                         f"meas tran h{k}_is AVG i(vdd) FROM={tstop - STATIC_LAST:.6g} TO={tstop:.6g}",
                                         "destroy all"]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    return [event_energy(vals, f"h{k}", SLEWS[k] * 1e-9 / 0.8 + 6e-9, b.vdd, tag) * 1e12 for k in range(len(SLEWS))]


# ------------------------------------------------------------------ leakage
# Leakage is a DC figure: an operating point of the cell with its inputs held. The wire
# resistors of the extracted netlist carry only the leakage currents themselves (pA through
# a few ohms: far below a microvolt), so at DC they are shorts, and the wire capacitors
# carry nothing; but left in, the 1-4 ohm resistors beside the pA currents put the supply
# current at the solver's round-off: -i(vdd) of the RC netlist of hvdecap_16 at tt moved
# between -0.03 and +0.40 pW with nothing but the order of the netlist lines changed
# (seeded shuffles), and a re-extraction that renamed the resistor nodes moved it past
# 10 %. The leakage benches therefore run on the DC netlist of the extraction (dc_netlist):
# every resistor-joined net merged, capacitors left out, the devices as extracted (model,
# W, L, AD, AS, PD, PS) in a canonical order; the same layout gives the same deck whatever
# names the extraction gave the resistor nodes. The figures are stated to LEAK_RES (the
# round-off left on the DC netlist, with the device lines shuffled, spanned 0.0006 pW on
# hvdecap_16 and 0.0002 pW on hvbuf_x2 at tt): smaller magnitudes are 0,
# and a figure below -LEAK_RES (power flowing into the supply) is an error, not a number.
LEAK_DIGITS = 3            # decimals of a leakage figure in pW
LEAK_RES = 10.0 ** -LEAK_DIGITS
DC_DIR = os.path.join(kit.ROOT, "build", "char", "dc")


def dc_netlist(cell, alone=False):
    """(path, subckt, ports, internal nets) of the DC netlist of the extraction of cell
    (see above), written to build/char/dc. A net is named by the part of its extracted node
    names before the first '.' (Magic names the resistor pieces of net N as N, N.t<k>,
    N.n<k>); a net whose pieces do not share that name, a resistor line that is not
    'R<k> a b value', or any element other than R, C and the hv devices is an error."""
    path, sub, ports = netlist(cell, alone)
    out, inner = write_dc(path, sub, ports, DC_DIR)
    return out, sub, ports, inner


def write_dc(path, sub, ports, folder):
    """The DC netlist (see dc_netlist) of the extracted netlist `path` (subcircuit sub with
    ports) into folder/<name>.dc.spice; returns (its path, the internal nets)."""
    text = open(path).read().replace("\n+", " ")
    parent = {}

    def root(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    devs = []
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*") or t[0].lower() in (".subckt", ".ends"):
            continue
        kind = t[0][0].upper()
        if kind == "R":
            try:
                float(t[3])
                ok = len(t) == 4
            except (IndexError, ValueError):
                ok = False
            if not ok:
                raise kit.CheckError(f"{path}: resistor line is not 'R<k> a b value': {line}")
            parent[root(t[1])] = root(t[2])
        elif kind == "C":
            continue
        elif kind == "X" and len(t) >= 6 and t[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            devs.append(t)
        else:
            raise kit.CheckError(f"{path}: element the DC netlist does not know: {line}")
    groups = {}
    for d in devs:
        for n in d[1:5]:
            root(n)
    for p in ports:
        root(p)
    for n in list(parent):
        groups.setdefault(root(n), set()).add(n)
    name = {}
    for g in groups.values():
        base = {n.split(".")[0] for n in g}
        if len(base) != 1:
            raise kit.CheckError(f"{path}: resistor-joined nodes of different nets: {sorted(g)[:4]}")
        b = base.pop()
        if b in name.values():
            raise kit.CheckError(f"{path}: net {b} in two pieces not joined by resistors")
        for n in g:
            name[n] = b
    lines = sorted(" ".join([name[n] for n in d[1:5]] + d[5:]) for d in devs)
    body = [f".subckt {sub} {' '.join(ports)}"] + [f"X{k} {l}" for k, l in enumerate(lines)] + [f".ends {sub}", ""]
    out = os.path.join(folder, os.path.basename(path)[:-len(".spice")] + ".dc.spice")
    os.makedirs(folder, exist_ok=True)
    tmp = f"{out}.{os.getpid()}.{id(body)}.tmp"
    with open(tmp, "w") as f:
        f.write(f"* DC netlist of {os.path.relpath(path, kit.ROOT)} (bench/char/sim.py dc_netlist)\n" + "\n".join(body))
    os.replace(tmp, out)
    return out, sorted(set(name.values()) - set(ports))


def leak_figure(watts, where):
    """pW, stated to LEAK_RES; below -LEAK_RES the supply would take power back: an error."""
    pw = watts * 1e12
    if pw < -LEAK_RES:
        raise SimError(f"{where}: leakage {pw:.4g} pW is negative (power into the supply): not a DC state")
    return round(pw, LEAK_DIGITS) + 0.0     # + 0.0: no -0.0


def at_level(v, level, vdd):
    """Voltage v is at the model level '0'/'1' (within 10 % of VDD); any other level holds."""
    return level not in ("0", "1") or abs(v - (vdd if level == "1" else 0.0)) <= 0.1 * vdd


def leakage_op(cell, corner_name, model, states, work, tag, alone=False):
    """DC leakage (pW) of each state (a pin vector) by an operating point on the DC netlist."""
    c = corner(corner_name)
    net, sub, ports, _ = dc_netlist(cell, alone)
    L = [f"* {cell} {corner_name}: leakage by operating point", f".lib cornerMOShv.lib {c['section']}",
         f".temp {c['temp']}", f".include {net}", f"Vdd VDD 0 {c['vdd']}", "Vss VSS 0 0",
         f"XDUT {' '.join(ports)} {sub}"]
    ins = model.ins if model else []
    L += [f"V{p} {p} 0 DC 0" for p in ins]
    L.append(".control")
    for k, st in enumerate(states):
        L += [f"alter V{p} dc = {st[p] * c['vdd']:g}" for p in ins]
        L += ["op", f"let lk{k} = -i(vdd) * {c['vdd']:g}", f"echo \"RES lk{k} $&lk{k}\"", "destroy all"]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    return [leak_figure(need(vals, f"lk{k}", tag), f"{cell} {corner_name} {tag}") for k in range(len(states))]


def leakage_held(b, path, levels, work, tag, settle=2e-6):
    """DC leakage (pW) of the state a state-holding cell is in after `path` (the model's
    output levels there: levels = {output: '0'|'1'|'z'}), on the DC netlist: a transient
    applies the path and holds the last vector for `settle`; every net's voltage at its end
    is the .nodeset of an operating point with the inputs at the last vector, at ngspice's
    default tolerances. The figure is always that operating point's supply power: 'op' when
    its outputs are at the model's levels (hvpplat holding 0: its node 3, a weak low behind
    the always-on PMOS, relaxes on a logarithmic time scale, 16.9 uA drawn 1 us after the
    write and 1.0 uA after 1 s at tt; the operating point is where it ends, 0.56 uA), else
    'float': the output has no DC level of its own in that state (the C-element without
    keeper holding its output against mixed inputs) and the operating point is its leakage
    balance, the state it leaks in for good. A supply power taken from the transient while a
    node still moves is not leakage: at hvcel2_x1's held 0 it moved by 10 % with the time
    step and the integration method. Returns (pW, how: 'op' | 'float')."""
    net, sub, ports, inner = dc_netlist(b.cell)
    names = [p for p in ports if p not in ("VDD", "VSS")] + [f"xdut.{n}" for n in inner]
    L = b.head("state of a held leakage vector", {"cl": CAP_LOAD * 1e-12}, net=net) + b.loads(b.m.outs)
    L += b.sources(path)
    tstop = (len(path) - 1) * STEP_PRE + settle
    L += [".control", f"tran 1p {tstop:.6g} 0 {settle / 200:g}", "let nl = length(time) - 1"]
    L += [f"let nv{k} = v({n})[nl]\necho \"RES nv{k} $&nv{k}\"" for k, n in enumerate(names)]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    tr = run(os.path.join(work, f"{tag}_path.sp"), "\n".join(L))
    last = path[-1]
    # The operating point runs at ngspice's default tolerances: with the transient's options
    # (reltol 1e-4) Newton failed from the held voltages of hvpplat holding 0 (and of rh1/rh2,
    # its slave) and the solver's fallback stepping landed on the stored 1.
    L = [x for x in b.head("leakage of a held state by operating point", {"cl": CAP_LOAD * 1e-12}, net=net)
         if not x.startswith(".option")] + b.loads(b.m.outs)
    L += [f"V{p} {p} 0 DC {last[p] * b.vdd:g}" for p in b.m.ins]
    L += [f".nodeset v({n})={need(tr, f'nv{k}', tag):.6g}" for k, n in enumerate(names)]
    L += [".control", "op", f"let lk = -i(vdd) * {b.vdd:g}", "echo \"RES lk $&lk\""]
    L += [f"let vo{k} = v({o})\necho \"RES vo{k} $&vo{k}\"" for k, o in enumerate(b.m.outs)]
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    op = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    where = f"{b.cell} {b.c['name']} {tag}"
    held = all(at_level(need(op, f"vo{k}", tag), levels[o], b.vdd) for k, o in enumerate(b.m.outs))
    return leak_figure(need(op, "lk", tag), where), "op" if held else "float"


# ------------------------------------------------------------------ flip-flop constraints
def bisect_cmds(var, lo, hi, run_cmds, key):
    """ngspice control lines: bisection of param `var` between lo (fails) and hi (passes);
    run_cmds set vector `ok` to 1 on a pass. Prints RES key <hi>."""
    return [f"let blo = {lo:.6g}", f"let bhi = {hi:.6g}",
            f"while bhi - blo > {BISECT_RES:g}",
            "  let bmid = (blo + bhi) / 2", "  set bmv = \"$&bmid\"", f"  alterparam {var} = $bmv", "  reset"] + \
        ["  " + c for c in run_cmds] + \
        ["  if ok > 0.5", "    let bhi = bmid", "  else", "    let blo = bmid", "  end", "  destroy all",
         "end", f"echo \"RES {key} $&bhi\""]


def probe_cmds(var, offsets, run_cmds, key):
    """ngspice control lines: run_cmds (which set vector `ok` to 1 on a pass) at each value of
    param `var` in offsets; prints RES key_<k> <ok> for the k-th value."""
    L = []
    for k, v in enumerate(offsets):
        L += [f"alterparam {var} = {v:.6g}", "reset"] + run_cmds + [f"echo \"RES {key}_{k} $&ok\"", "destroy all"]
    return L


def constraint_floor(i, j):
    """The lower end (ns) of the setup/hold search at point (i, j) of C_SLEWS: the search
    takes it as failing without a run, so it never reports a value below it."""
    return -FAR / 2 * 1e9 - (C_SLEWS[i] + C_SLEWS[j]) / 0.8


def mpw_floor():
    """The lower end (ns) of the pulse-width search: a pulse as wide as its own ramp (the
    search takes it as failing without a run)."""
    return MPW_SLEW / 0.8


def constraint_table(b, cvar, edge, path, dvar, q, q_new, kind, work, tag, rows=None, latch=False, probes=None):
    """Setup or hold of input variable dvar against the edge `edge` (of its primary pin) of
    the clock variable cvar, over (d slew, clk slew) of C_SLEWS, in ns (rows: the d-slew rows
    to do, default all); every pin of a variable moves with its primary. Flip-flop: the
    active clock edge; path ends in the state the data edge starts from: for setup the
    data moves to the value the clock captures (q_new) before the clock, for hold the clock
    captures the value before the data edge (q_new) and the data moves after it. Latch
    (latch=True): the closing edge of the enable; path ends transparent; setup: the new data
    (q_new) must be held, hold: the old data (q_new) must be held. Bisection of the
    data-to-clock offset (50 % to 50 %) to BISECT_RES; pass = Q ends at q_new and
    flip-flop: clock-to-Q <= PUSHOUT x its value with the data FAR away; latch setup: data-to-Q
    <= PUSHOUT x its value with the data FAR before the closing edge; latch hold: Q does not
    cross 50 % after the closing edge. Returns {row: [values]}.
    probes = {(i, j): (offsets ns)}: no bisection; the same test at each offset of each point
    (the points' own references), returning {(i, j): [passed?]}."""
    m = b.m
    vdd, h = b.vdd, b.vdd / 2
    clk, d_pin = m.vars[cvar][0], m.vars[dvar][0]
    last = path[-1]
    tf = len(path) * STEP_FF
    tc = tf + FAR + 2 * C_SLEWS[-1] * 1e-9 / 0.8 + 1e-9     # active clock edge (50 % point)
    cl_new = 1 if edge == "rise" else 0
    d_new = 1 - last[d_pin]
    qd = "RISE" if q_new == 1 else "FALL"
    cd = "RISE" if cl_new else "FALL"
    dd = "RISE" if d_new else "FALL"
    L = b.head(f"{kind} of {d_pin} ({'rise' if d_new else 'fall'}){' (latch)' if latch else ''}",
               {"toff": 0, "rd": 1e-10, "rc": 1e-10, "cl": CAP_LOAD * 1e-12, "tc": tc})
    sign = "-" if kind == "setup" else "+"
    extra = b.moves(dvar, [(f"tc{sign}toff-rd/2", "rd", d_new)])
    extra.update(b.moves(cvar, [("tc-rc/2", "rc", cl_new)]))
    L += b.sources(path, None, extra=extra, step=STEP_FF) + b.loads(b.m.outs)
    tstop = tc + FAR + 2e-9 + (2e-9 if b.c["name"] == "ss" else 0)
    td = f"TD={tc - 2e-9:.6g}"
    if latch:
        tdd = f"TD={tc - FAR - 1e-9:.6g}"
        meas_dq = f"meas tran dq TRIG v({d_pin}) VAL={h:g} {dd}=1 {tdd} TARG v({q}) VAL={h:g} {qd}=1 {tdd}"
    else:
        meas_dq = f"meas tran dq TRIG v({clk}) VAL={h:g} {cd}=1 {td} TARG v({q}) VAL={h:g} {qd}=1 {td}"
    q_ok = f"{'qend > ' + str(0.9 * vdd) if q_new else 'qend < ' + str(0.1 * vdd)}"
    if latch and kind == "hold":
        # pass: Q holds (no 50 % crossing after the closing edge) and ends at q_new
        check = [f"tran 1p {tstop:.6g} 0 {TMAX_FF:g}", "let dq = 1", "let qend = -1",
                 f"meas tran dq TRIG v({clk}) VAL={h:g} {cd}=1 {td} TARG v({q}) VAL={h:g} CROSS=1 {td}",
                 f"meas tran qend FIND v({q}) AT={tstop - 1e-10:.6g}",
                 "let ok = 0", f"if {q_ok}", "  if dq > 0.9", "    let ok = 1", "  end", "end"]
    else:
        check = [f"tran 1p {tstop:.6g} 0 {TMAX_FF:g}", "let dq = 1", "let qend = -1", meas_dq,
                 f"meas tran qend FIND v({q}) AT={tstop - 1e-10:.6g}",
                 "let ok = 0", f"if {q_ok}", "  if dq < dlim", "    let ok = 1", "  end", "end"]
    reference = not (latch and kind == "hold")
    L += [".control", "let dlim = 1", "let ok = 0", "let dq = 1", "let qend = -1", "let dref = 1"]
    rows = list(range(len(C_SLEWS))) if rows is None else rows
    points = sorted(probes) if probes is not None else [(i, j) for i in rows for j in range(len(C_SLEWS))]
    for i, j in points:
        rd, rc = C_SLEWS[i] * 1e-9 / 0.8, C_SLEWS[j] * 1e-9 / 0.8
        L += point_cmds({"rd": rd, "rc": rc, "toff": FAR})
        if reference:
            L += [f"tran 1p {tstop:.6g} 0 {TMAX_FF:g}", "let dq = 1", meas_dq,
                  "let dref = dq", f"let dlim = dref * {PUSHOUT}", f"echo \"RES ref_{i}_{j} $&dref\"", "destroy all"]
        if probes is not None:
            L += probe_cmds("toff", [t * 1e-9 for t in probes[(i, j)]], check, f"p_{i}_{j}")
        else:
            L += bisect_cmds("toff", constraint_floor(i, j) * 1e-9, FAR, check, f"c_{i}_{j}")
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    for i, j in points:
        if reference and need(vals, f"ref_{i}_{j}", tag) >= 0.9:
            raise SimError(f"{tag}: {'data' if latch else 'clock'}-to-Q reference missing at point {i},{j}")
    if probes is not None:
        return {(i, j): [need(vals, f"p_{i}_{j}_{k}", tag) > 0.5 for k in range(len(probes[(i, j)]))]
                for i, j in points}
    out = {}
    for i in rows:
        row = []
        for j in range(len(C_SLEWS)):
            v = need(vals, f"c_{i}_{j}", tag)
            if v >= FAR * 0.999:
                raise SimError(f"{tag}: {kind} search did not pass even with the data {FAR * 1e9:g} ns away")
            row.append(v * 1e9)
        out[i] = row
    return out


def min_pulse(b, cvar, path, pulse_level, q, q_new, work, tag, probes=None):
    """Minimum width (ns) of a pulse of clock variable cvar at `pulse_level` of its primary
    pin (1 high, 0 low), 50 % to 50 %, clock slew MPW_SLEW: after `path` the clock leaves its
    level for the pulse and comes back; pass = Q ends at q_new (the capture the pulse must
    complete). probes = [widths ns]: no bisection; the test at each width, returning
    [passed?]."""
    vdd, h = b.vdd, b.vdd / 2
    clk = b.m.vars[cvar][0]
    last = path[-1]
    tf = len(path) * STEP_FF
    r = MPW_SLEW * 1e-9 / 0.8
    lvl = last[clk]
    if lvl == pulse_level:
        raise kit.CheckError(f"{tag}: the pulse starts from the level it pulses to")
    L = b.head(f"min pulse width {'high' if pulse_level else 'low'}", {"tw": 5e-9, "rr": r, "tf": tf,
                                                                    "cl": CAP_LOAD * 1e-12})
    L += b.sources(path, None, extra=b.moves(cvar, [("tf-rr/2", "rr", pulse_level), ("tf+tw-rr/2", "rr", lvl)]),
                   step=STEP_FF)
    L += b.loads(b.m.outs)
    tstop = tf + 20e-9
    check = [f"tran 1p {tstop:.6g} 0 {TMAX_FF:g}", "let qend = -1",
             f"meas tran qend FIND v({q}) AT={tstop - 1e-10:.6g}", "let ok = 0",
             f"if {'qend > ' + str(0.9 * vdd) if q_new else 'qend < ' + str(0.1 * vdd)}", "  let ok = 1", "end"]
    L += [".control", "let ok = 0", "let qend = -1"]
    L += probe_cmds("tw", [w * 1e-9 for w in probes], check, "p") if probes is not None else \
        bisect_cmds("tw", mpw_floor() * 1e-9, 8e-9, check, "w")
    L += ["echo \"RES done 1\"", ".endc", ".end", ""]
    vals = run(os.path.join(work, f"{tag}.sp"), "\n".join(L))
    if probes is not None:
        return [need(vals, f"p_{k}", tag) > 0.5 for k in range(len(probes))]
    w = need(vals, "w", tag)
    if w >= 8e-9 * 0.999:
        raise SimError(f"{tag}: no pulse up to 8 ns completes the capture")
    return w * 1e9
