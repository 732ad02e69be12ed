"""The one strike engine of the project: ngspice sessions and the charge search.

Interface (for any bench that strikes cells, schematic or extracted):
  dut.Dut             a device under test: netlist files, top subckt and ports, pin roles
                      (d / c / cn), output, storage nodes to check, strike sites per node and
                      drain type, states from the Verilog model, netlist source, polarity.
                      dut.cell_dut(cell) builds one for a project cell (extracted netlist
                      when the cell is laid out, else its schematic); faults.py builds copies.
  run_matrix(duts, corners, shapes, work, jobs, st, ...)
                      every case (DUT x corner x state x struck node x drain type x pulse),
                      with per-DUT options (sensitive hits only, holding states only, node
                      subsets, extra charges); returns per-case results with every run.
  Settings            how hard to look (FULL for the proof, CHECK for make check).

The golden runs simulate each state's whole timeline (the writes of !DATA and DATA, the D
flip) and check it; each also takes the state's snapshot, every node voltage RESTART_LEAD
before the strike onset. Every strike run restarts from that snapshot (restart decks: the
inputs at their levels of the strike time, every circuit node given its snapshot voltage as
an initial condition, the strike RESTART_LEAD after the start), so the write is simulated
once per state, not once per charge: on the extracted flip-flops the strike runs take 0.2 s
instead of 0.5 s (the write was half of each run, its operating point a quarter), and their
looks agree with runs of the whole timeline within 1 mV (tests/seu/test_restart.py).
One ngspice process (pipe mode) per chunk of cases of one DUT, corner and state: the deck is
loaded once; every transient of the chunk is an `alter` of control sources (pulse shape and
time constants, the charge of one strike source) followed by `tran` and `meas`; Python reads
the measurements and chooses the next charge (grid, then bisection). Chunks run in
parallel, one process per job.

Per run: every storage node and the output at the looks TC1 and TC2 (settled = same logic
at both) and, where the criterion asks for them, at the late looks TL1 and TL2 (the verdict:
criterion_text(), the one statement of it that reports print); the struck site's minimum and
maximum from the onset on, and the charge the source really delivered (integral of its
sense source; smaller than the nominal Q once the collection cut-off acts).
"""
import concurrent.futures as cf
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import threading
import time

import common
import dut as D
import pulses
from common import kit, spice

TMAX = 100e-12         # step cap outside the strike window (see Settings.breaks)
# step caps, integration methods and starts tried in turn when a run fails ("timestep too
# small", a missing measurement): gear integration sometimes stalls at the onset of a large
# pulse (it rises as sqrt(t)); two rungs cap the step at 1 ps and 0.25 ps (the retries of the
# schematic-level topology bench, which needed them at 1000 fC). The last rung starts without
# the initial operating point (uic: every node from 0 V, the sources at their t = 0 values):
# a flip-flop's power-up point has no preferred state, and on one extraction of the one-chain
# copy of hvdff_rh1 Newton, gmin and source stepping and the transient op all failed on it
# for D = 1 after a long session (a 2-core CI run: 8 bench errors), where a fresh session
# needed the transient op and uic needed nothing. The timeline's clock edges write the
# state long before the strike, and the golden run checks it, so the start does not matter.
# (A restart deck under uic starts every circuit node at its snapshot voltage and the
# models' internal nodes from 0 V, RESTART_LEAD before the strike.)
# A run whose initial operating point failed goes straight to that rung (the step caps and
# methods of the others do not touch the operating point). Rungs: (step cap, method, uic).
LADDER = ((TMAX, None, False), (TMAX / 4, None, False), (TMAX / 10, "trap", False), (1e-12, None, False),
          (0.25e-12, None, False), (TMAX, None, True))
OP_FAILED = re.compile(r"transient op failed|initial timepoint|operating point could not", re.I)
# Output load: the lightest load a user can hang on the output, since a lighter load is the
# harder case for a cell whose output is a storage node (the latches' Y): the smallest input
# pin of the library is 1.45 fF (hvtinv_x1 E, lib/tuffslice_hv_tt.lib), plus a short wire.
# (The first version took bench/func.py's 10 fF; at 10 fF the reference latch's Z flaw no
# longer showed with eq. (1), which only says that 10 fF is not the worst case.)
CLOAD = 2e-15
# from the specification (tech/spec.tsv): a node is decided when farther than seu.decided x VDD
# from VDD/2; the sweep ceiling (fC), at least seu.baseline_factor x the lowest upset charge of
# hvdff_tg (check.py baseline)
DECIDED = kit.spec("seu.decided")
CEILING = kit.spec("seu.ceiling")


def after_onset(t, tl=D.STD):
    """A look's time after the strike onset, as reports print it: '3.0' (ns)."""
    return f"{(t - tl.T0) * 1e9:.1f}"


def criterion_text(tl=D.STD):
    """The verdict of one strike run as strike_run applies it, in the words reports print
    (reports/seu.md, Method; check.py's hold verdicts point there). From the timeline's looks
    and DECIDED, so the statement cannot drift from the code."""
    ns = lambda t: after_onset(t, tl) + " ns"  # noqa: E731
    d = f"{DECIDED * 100:g} % VDD"
    return (f"**upset** (the verdict of a run): {ns(tl.TC1)} and {ns(tl.TC2)} after the strike onset "
            f"every storage node and the output are compared with the golden run. The output on the "
            f"wrong side of VDD/2 at {ns(tl.TC2)} is an upset at once. Every node and the output on the "
            f"right side at {ns(tl.TC2)}, the same side at both looks and farther than {d} from VDD/2 "
            f"at {ns(tl.TC2)} (a weak storage node, one that rests nearer than that in the golden run, "
            f"by its side only): the run holds. Otherwise (a storage node on the wrong side at "
            f"{ns(tl.TC2)}, or a node or the output differing between the two looks or within {d} "
            f"of VDD/2, the output right at "
            f"{ns(tl.TC2)}) the run is continued and judged again {ns(tl.TL1)} and {ns(tl.TL2)} after "
            f"the onset by the same three tests, output included: it holds if every node and the output "
            f"pass them there (a **late recovery**: such a run counts as held, and every one is counted "
            f"and listed per cell with its charges and nodes, section Late recoveries), else it is an "
            f"upset. The **{ns(tl.TC2)} figure** beside it is the stricter reading without the late "
            f"looks: the smallest charge whose run is not clean at {ns(tl.TC1)} and {ns(tl.TC2)} (some "
            f"storage node or the output wrong at {ns(tl.TC2)}, differing between the two looks or within "
            f"{d} of VDD/2 at {ns(tl.TC2)}).")


def criterion_short(tl=D.STD):
    """The criterion in one clause, for verdict lines."""
    ns = lambda t: after_onset(t, tl)  # noqa: E731
    return (f"upset = output wrong {ns(tl.TC2)} ns after the strike, or a storage node or the output "
            f"not yet right, settled and decided at {ns(tl.TC1)}/{ns(tl.TC2)} ns and still not at "
            f"{ns(tl.TL1)}/{ns(tl.TL2)} ns (a late recovery holds)")


class BenchError(kit.CheckError):
    pass


# ------------------------------------------------------------------ decks
# Step control: breakpoints from the strike onset over WIN_LEN (the pulse and the cell's
# response) cap the step there; elsewhere the cap is TMAX.
WIN_LEN = 1.0e-9


def uniform_breaks(step):
    """Breakpoint offsets from the onset every `step` over WIN_LEN."""
    return tuple(k * step for k in range(int(round(WIN_LEN / step)) + 1))


def geometric_breaks(first, ratio):
    """Breakpoint offsets 0, first, first*ratio, ... up to WIN_LEN: dense where the pulse
    rises (the eq. (1) onset grows as sqrt(t)), sparse in the tail."""
    out, t = [0.0], first
    while t < WIN_LEN:
        out.append(t)
        t *= ratio
    return tuple(out) + (WIN_LEN,)


@dataclasses.dataclass(frozen=True)
class Settings:
    """How hard the engine looks: the charge grid (fC, every point run), the bisection
    tolerance (stop at abs_tol fC or rel_tol of the charge), whether the crossing charge
    (Qcrit) is bisected too, and the step control in the strike window (breakpoint offsets
    from the onset, and their description)."""
    grid: tuple
    abs_tol: float
    rel_tol: float
    qcrit: bool
    breaks: tuple
    step_text: str
    ceiling: float = CEILING


# Step control: measured on the extracted hvdff_tg at tt, both pulses, the check plan's cases
# (27 upset cases) against uniform 2 ps breakpoints (see reports/seu.md, Method).
FULL = Settings(grid=(5, 10, 20, 50, 100, 200, 500, CEILING), abs_tol=1.0, rel_tol=0.02, qcrit=True,
                breaks=geometric_breaks(1e-12, 1.15), step_text="geometric from 1 ps, ratio 1.15")
CHECK = Settings(grid=(30, 100, 300, CEILING), abs_tol=1.0, rel_tol=0.10, qcrit=False,
                 breaks=geometric_breaks(1e-12, 1.4), step_text="geometric from 1 ps, ratio 1.4")


def brk_points(breaks, t0, snap=None):
    pts = ["0 0"] + ([f"{snap:.6e} 0"] if snap is not None else [])
    for k, dt in enumerate(breaks):
        pts.append(f"{t0 + dt:.6e} {k % 2}")
    return " ".join(pts)


RAMPS = (("r1", "T1"), ("r2", "T2"), ("rdd", "TDD"), ("r3", "T3"), ("r4", "T4"), ("rd", "TD"))


def deck_head(corner, includes, title):
    """The first lines of every deck of the project's strike benches (this engine and the
    topology experiments, bench/topology/misc.py): title, the corner's model section and
    temperature, the netlists, gear integration (the trapezoidal rule stalls on stack nodes
    when a struck node is driven past the rail), the supplies."""
    return [f"* {title}", spice.corner_lib(corner).rstrip()] + [f".include {p}" for p in includes] + \
        [".options method=gear", f"VDD VDD 0 {corner['vdd']:g}", "VSS VSS 0 0"]


# Restart: the snapshot of a state lies RESTART_LEAD before the strike onset, after every
# edge of the timeline (restart_timeline checks it).
RESTART_LEAD = 0.1e-9


def restart_timeline(tl):
    """The timeline of a restart deck: the strike RESTART_LEAD after the start, the looks
    after it as in tl (its edges all lie before the snapshot)."""
    last = max(tl.T1, tl.T2, tl.TDD, tl.T3, tl.T4, tl.TD) + D.RAMP
    if tl.T0 - RESTART_LEAD < last:
        raise BenchError(f"{tl.name} timeline: an edge ends at {last * 1e9:g} ns, after the snapshot "
                         f"{(tl.T0 - RESTART_LEAD) * 1e9:g} ns")
    return dataclasses.replace(tl, name=tl.name + " restarted", T0=RESTART_LEAD)


def snapshot_ic(dut, snap):
    """The initial conditions of a restart deck from a snapshot {vector: V}: every circuit
    node but those a source drives (supplies, control nodes, the DUT's inputs) and the
    models' internal nodes (names with '#', solved by the operating point)."""
    driven = {p.lower() for p in dut.drive} | {"vdd", "vss"}
    return {n: v for n, v in snap.items()
            if "#" not in n and not n.startswith("ctl_") and n.lower() not in driven}


def deck_text(dut, corner, sources, breaks, model="cutoff", ic=None):
    """sources: [(tag, node, hit)] strike sources of this session; model: the source model
    (pulses.SOURCES; every plan of seu.py uses the cut-off). ic: None for the whole timeline
    (golden runs; a breakpoint at the snapshot time), or a state's snapshot initial
    conditions ({node: V}, snapshot_ic) for a restart deck (restart_timeline)."""
    vdd = corner["vdd"]
    tl = dut.tl if ic is None else restart_timeline(dut.tl)
    L = deck_head(corner, dut.includes,
                  f"SEU bench (bench/seu): {dut.name}, corner {corner['name']}, source {dut.source}, "
                  f"{tl.name} timeline")
    L += ["Vctl_d ctl_d 0 0", "Vctl_dfl ctl_dfl 0 0", "Vctl_cf ctl_cf 0 0",
          "Vctl_shp ctl_shp 0 1", "Vctl_ta ctl_ta 0 50", "Vctl_tr ctl_tr 0 10", "Vctl_tf ctl_tf 0 200"]
    # the timeline's edges as PWL ramps 0 -> 1 (PWL corners are breakpoints of the
    # transient), combined per pin by B sources under the control values of the state
    for name, t in RAMPS:
        t = getattr(tl, t)
        L.append(f"V{name} ctl_{name} 0 1" if ic is not None else
                 f"V{name} ctl_{name} 0 PWL(0 0 {t:.6e} 0 {t + D.RAMP:.6e} 1)")
    c = "(v(ctl_r1)-v(ctl_r2)+v(ctl_r3)-v(ctl_cf)*v(ctl_r4))"
    for pin, role in sorted(dut.drive.items()):
        if role == "d":
            L.append(f"B_{pin} {pin} 0 V = {vdd:g}*abs(abs(v(ctl_d)-1+v(ctl_rdd))-v(ctl_dfl)*v(ctl_rd))")
        elif role == "c":
            L.append(f"B_{pin} {pin} 0 V = {vdd:g}*{c}")
        else:
            L.append(f"B_{pin} {pin} 0 V = {vdd:g}*(1-{c})")
    L.append(f"XDUT {' '.join(dut.ports)} {dut.subckt}")
    L.append(f"Cload {dut.out} 0 {CLOAD:g}")
    # a breakpoint at the strike onset so the first step cannot jump over it
    L.append(f"Vbrk ctl_brk 0 PWL({brk_points(breaks, tl.T0, None if ic is not None else tl.T0 - RESTART_LEAD)})")
    L.append("Rbrk ctl_brk 0 1meg")
    for tag, node, hit in sources:
        site = dut.net(dut.strike[node]["nmos" if hit == "N" else "pmos"])
        L.append(f"Vctl_q{tag} ctl_q{tag} 0 0")
        L += pulses.source_lines(tag, site, hit, tl.T0, vdd, f"ctl_q{tag}", model)
    L += [f".ic v({n})={v:.9g}" for n, v in sorted((ic or {}).items())]
    L.append(".end")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ one ngspice process
# Result reuse (seu.py --reuse; off in make check, which always simulates afresh): a run's
# measurements are stored under a key of everything that determines them: the deck text, the
# contents of the netlists it includes, the run folder's .spiceinit, the kit's model files
# (name, size, time) and ngspice's command line; then the control values, measurement lines
# and stop time of the run. A run with the same key is answered from the store without
# starting ngspice. (The schematic-level bench reused logs keyed by the deck text alone, whose
# .include names a netlist file but not its contents: an edited schematic was answered with
# the old results.)
REUSE = None           # folder of the store, or None
_reuse_lock = threading.Lock()


def deck_key(text, work):
    h = hashlib.sha256(text.encode())
    for m in re.finditer(r"^\.include\s+(\S+)", text, re.M):
        h.update(open(m.group(1), "rb").read())
    h.update(open(os.path.join(work, ".spiceinit"), "rb").read())
    mdir = kit.kit_file("libs.tech", "ngspice", "models")
    for f in sorted(os.listdir(mdir)):
        st = os.stat(os.path.join(mdir, f))
        h.update(f"{f} {st.st_size} {st.st_mtime_ns}\n".encode())
    h.update(b"ngspice -p")
    return h.hexdigest()


class Session:
    """One deck in one ngspice process (pipe mode), started on the first run the reuse store
    cannot answer; tl: the deck's timeline (a DUT's, or the restart timeline)."""

    def __init__(self, work, name, text, tl=None):
        self.tl = tl
        self.work = spice.prepare_dir(work)
        self.path = os.path.join(self.work, name + ".sp")
        tmp = self.path + ".tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, self.path)
        self.p = None
        self.ctl = {}
        self.n = 0
        self.reused = self.simulated = 0
        self.store, self.seen = None, {}
        if REUSE:
            key = deck_key(text, self.work)
            self.store = os.path.join(REUSE, key[:2], key + ".jsonl")
            if os.path.exists(self.store):
                for line in open(self.store):
                    try:
                        e = json.loads(line)
                        self.seen[e["k"]] = e["r"]
                    except ValueError:
                        pass          # a line cut short by an interrupted run
        else:
            self.start()

    def start(self):
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.log = open(self.path[:-3] + ".log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", os.path.basename(self.path)], cwd=self.work, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, bufsize=1)
        out = self.cmd([])
        if re.search(r"^Error|fatal|not found|cannot", out, re.M | re.I):
            self.close()
            raise BenchError(f"ngspice could not load {self.path}: "
                             + " | ".join(l for l in out.splitlines() if re.search(r"error|fatal|not found|cannot", l, re.I))[:300])

    def cmd(self, lines):
        self.n += 1
        mark = f"@@END{self.n}"
        try:
            self.p.stdin.write("".join(l + "\n" for l in lines) + f"echo {mark}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice died ({self.path}.log)")
        # No wall-clock limit (a verdict never depends on seconds): a run that cannot go on
        # stops by ngspice's own counts ("timestep too small", its iteration limits) and is
        # retried down LADDER, a fixed number of rungs.
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended unexpectedly on {self.path} (see its .log)")
            if line.strip() == mark:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        return text

    def set(self, values):
        lines = []
        for k, v in values.items():
            if self.ctl.get(k) != v:
                lines.append(f"alter v{k} dc = {v:.6g}")
                self.ctl[k] = v
        return lines

    def _stored(self, key, compute, keep):
        """compute()'s result, answered from the reuse store under key when it holds it, and
        stored there when keep(result)."""
        key = json.dumps(key) if self.store else None
        if key is not None and key in self.seen:
            self.reused += 1
            return dict(self.seen[key])
        if self.p is None:
            self.start()
        self.simulated += 1
        res = compute()
        if key is not None and keep(res):
            self.seen[key] = res
            with _reuse_lock:
                os.makedirs(os.path.dirname(self.store), exist_ok=True)
                with open(self.store, "a") as f:
                    f.write(json.dumps(dict(k=key, r=res)) + "\n")
        return res

    def tran(self, values, meas, need, tstop):
        """Alter, run one transient, return {meas name: value}. A run that stops ("timestep
        too small") or misses a measurement is repeated down the LADDER of step caps,
        methods and starts (after a failed initial operating point, the uic rung alone);
        '_retries' says how many repeats it took, '_fail' that none worked. values: every
        control value of the deck (they key the reuse store)."""
        return self._stored([sorted(values.items()), meas, need, tstop],
                            lambda: self._tran(values, meas, need, tstop), lambda r: "_fail" not in r)

    def snapshot(self, values, t):
        """Every node voltage at time t of the deck under these control values ({node: V},
        the last point of a transient to t, down the LADDER as tran; None if it failed)."""
        raw = os.path.join(self.work, "snapshot.raw")

        def run():
            if os.path.exists(raw):
                os.remove(raw)
            r = self._tran(values, ["set filetype=ascii", "write snapshot.raw"], [], t)
            snap = None if "_fail" in r or not os.path.exists(raw) else spice.read_last_point(raw)
            return None if snap is None or abs(snap.pop("time", 0.0) - t) > 1e-15 else snap
        return self._stored(["snapshot", sorted(values.items()), t], run, lambda r: r is not None)

    def _tran(self, values, meas, need, tstop):
        pre = self.set(values)
        op_failed = False
        for k, (tmax, method, uic) in enumerate(LADDER):
            if op_failed and not uic:
                continue
            run = list(pre)
            if method:
                run.append(f"option method={method}")
            run.append(f"tran 1p {tstop:.6e} 0 {tmax:.6e}{' uic' if uic else ''}")
            run += meas
            if method:
                run.append("option method=gear")
            run.append("destroy all")
            out = self.cmd(run)
            pre = []
            res = {}
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
                res[m.group(1).lower()] = float(m.group(2))
            bad = re.search(r"timestep too small|simulation\(s\) aborted|singular matrix", out, re.I)
            if not bad and all(n in res for n in need):
                res["_retries"] = k
                return res
            op_failed = op_failed or bool(OP_FAILED.search(out))
        res["_fail"] = 1
        return res

    def close(self):
        if self.p is None:
            return
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            # A shutdown, not a verdict: every result of the session is read already; an
            # ngspice that does not quit within the wait is killed.
            self.p.wait(timeout=30)
        except Exception:
            self.p.kill()
        self.log.close()


# ------------------------------------------------------------------ runs
def state_values(state):
    return {"ctl_d": float(state["data"]), "ctl_dfl": 1.0 if state["dflip"] else 0.0,
            "ctl_cf": 1.0 if state["clk"] == 0 else 0.0}


def shape_values(shape):
    return {f"ctl_{k}": v for k, v in pulses.control_values(shape).items()}


def look_meas(dut, names, looks, tl=None):
    """meas lines of node values before the strike (tl: the deck's timeline, default the
    DUT's) and at the two looks (TC1, TC2)."""
    m = []
    for i, n in enumerate(names):
        net = dut.net(dut.store.get(n, n))
        m.append(f"meas tran a{i} find v({net}) at={(tl or dut.tl).T0 - 10e-12:.6e}")
        m.append(f"meas tran b{i} find v({net}) at={looks[0]:.6e}")
        m.append(f"meas tran c{i} find v({net}) at={looks[1]:.6e}")
    return m


def checked_nodes(dut):
    return list(dut.store) + ([dut.out] if dut.out not in dut.store else [])


def logic(v, vdd):
    return 1 if v > vdd / 2 else 0


def decided(v, vdd):
    return abs(v - vdd / 2) > DECIDED * vdd


# golden run: a node rests within seu.rail x VDD of its rail (tech/spec.tsv)
RAIL = kit.spec("seu.rail")


def at_rail(v, vdd):
    return min(abs(v), abs(vdd - v)) <= RAIL * vdd


def golden_run(sess, dut, corner, state, sources):
    """Run the state without strike; return (node logic dict incl. struck nodes, errors).
    Checked: the output is the model's; every storage node holds the value the schematic's
    polarity gives (where the state defines it); no checked or struck node changes between
    the strike time and the last look; each rests within RAIL of its rail, except a storage
    node that has no drain of the type pulling it to its value (dut.weak: it rests on its
    side of VDD/2 and is judged by that side only)."""
    vdd = corner["vdd"]
    tl = dut.tl
    vals = {f"ctl_q{t}": 0.0 for t, _, _ in sources}
    vals.update(state_values(state))
    vals.update(shape_values("eq1"))
    names = checked_nodes(dut)
    extra = [n for n in dut.strike if n not in names]
    allnames = names + extra
    r = sess.tran(vals, look_meas(dut, allnames, (tl.TC1, tl.TC2)),
                  [f"{k}{i}" for i in range(len(allnames)) for k in "abc"], tl.TSTOP)
    errs, lv, weak = [], {}, {}
    tag = f"{dut.name} {corner['name']} {state['name']}"
    for i, n in enumerate(allnames):
        a, b, c = r.get(f"a{i}"), r.get(f"b{i}"), r.get(f"c{i}")
        if None in (a, b, c) or "_fail" in r:
            errs.append(f"{tag}: golden run failed (no value of {n}; see {os.path.relpath(sess.path[:-3] + '.log', kit.ROOT)})")
            return None, errs
        lv[n] = logic(a, vdd)
        want = None
        if n in dut.polarity and state.get("polarity", True):
            want = state["data"] ^ dut.polarity[n]
        elif n == dut.out:
            want = state["expect"]
        if logic(c, vdd) != lv[n] or logic(b, vdd) != lv[n]:
            errs.append(f"{tag}: golden run: node {n} changes without a strike "
                        f"({a:.3f} V before the strike time, {c:.3f} V at the end)")
        elif want is not None and lv[n] != want:
            errs.append(f"{tag}: golden run: node {n} = {a:.3f} V, should hold {want} "
                        f"({'the model' if n == dut.out and n not in dut.polarity else 'the schematic polarity'})")
        elif (n, lv[n]) in dut.weak:
            if not (decided(a, vdd) and decided(c, vdd)):
                weak[n] = round(c, 3)
        elif not (at_rail(a, vdd) and at_rail(c, vdd)):
            errs.append(f"{tag}: golden run: {'output' if n == dut.out else 'node'} {n} not at a rail "
                        f"({a:.3f} V before the strike time, {c:.3f} V at the end; want within "
                        f"{RAIL * 100:.0f} % VDD)")
    if not errs and lv[dut.out] != state["expect"]:
        errs.append(f"{tag}: golden run: output {dut.out} = {lv[dut.out]}, the model expects {state['expect']}")
    lv["_weak"] = weak
    return lv, errs


def strike_run(sess, dut, corner, case, q, golden, sources, raw=False):
    """One strike, judged by criterion_text(): at TC1/TC2; a run whose output is right at TC2
    but which has a wrong, unsettled or undecided node or output there is run again to the
    late looks TL1/TL2 and judged there ('late' = 1): every node and the output right,
    settled and decided there is a late recovery (held, 'recovered'), anything else an upset.
    The output wrong at TC2 is an upset at once. 'early' = the run is not clean at TC1/TC2
    (the stricter reading, whose lowest charge reports print beside the upset charge);
    'early_nodes' names what was not clean there. raw: also the node voltages of every look
    ('v': {node: [TC1, TC2]}, 'vl': {node: [TL1, TL2]} where the late looks ran), for a
    judge written apart from this one (tests/seu/test_cases.py). The times are those of the
    session's timeline (sess.tl: a restart deck's, or the DUT's whole timeline)."""
    vdd = corner["vdd"]
    tag = case["tag"]
    vals = {f"ctl_q{t}": (q if t == tag else 0.0) for t, _, _ in sources}
    vals.update(state_values(case["state"]))
    vals.update(shape_values(case["shape"]))
    names = checked_nodes(dut)
    site = dut.net(dut.strike[case["node"]]["nmos" if case["hit"] == "N" else "pmos"])
    need = [f"{k}{i}" for i in range(len(names)) for k in "bc"] + ["smin", "smax", "qdel"]

    tl = sess.tl

    def run(looks, tstop):
        meas = look_meas(dut, names, looks, tl)
        meas.append(f"meas tran smin min v({site}) from={tl.T0:.6e} to={tl.TC2:.6e}")
        meas.append(f"meas tran smax max v({site}) from={tl.T0:.6e} to={tl.TC2:.6e}")
        meas.append(f"meas tran qdel integ i(vsn{tag}) from={tl.T0:.6e} to={tl.TSTOP:.6e}")
        return sess.tran(vals, meas, need, tstop)

    def volts(r):
        return {n: [r[f"b{i}"], r[f"c{i}"]] for i, n in enumerate(names)}
    r = run((tl.TC1, tl.TC2), tl.TSTOP)
    if "_fail" in r:
        return dict(q=q, fail=True)
    early = judge(r, names, golden, vdd)
    res, late, v, vl = early, 0, volts(r), None
    # Late looks: a run with something not clean at TC1/TC2 (a wrong, unsettled or undecided
    # node, or an unsettled or undecided output) while the output is right at TC2, e.g. a slow
    # storage node still recovering (V of the extracted hvdff_rh1 at ss, pulled up through
    # CE2's 0.3 um PMOS stack, is wrong at TC2 and right again by TL1). criterion_text() says
    # so, and reports count and list every such run. A wrong output is an upset at once.
    if any(early) and dut.out not in early[0]:
        r2 = run((tl.TL1, tl.TL2), tl.TSTOPL)
        if "_fail" in r2:
            return dict(q=q, fail=True)
        r = dict(r2, _retries=r["_retries"] + r2["_retries"])
        res = judge(r, names, golden, vdd)
        late, vl = 1, volts(r)
    wrong, unsettled, undecided = res
    g = golden[case["node"]]
    cross = r["smin"] < vdd / 2 if g == 1 else r["smax"] > vdd / 2
    upset = bool(wrong or unsettled or undecided)
    out = dict(q=q, cross=cross, upset=upset, wrong=wrong, unsettled=unsettled, undecided=undecided,
               smin=r["smin"], smax=r["smax"], qdel=abs(r["qdel"]) / pulses.FC, fail=False,
               retries=r["_retries"], late=late, recovered=bool(late and not upset),
               early=any(early), early_nodes=describe(dict(zip(("wrong", "unsettled", "undecided"), early))))
    if raw:
        out.update(v=v, vl=vl)
    return out


def judge(r, names, golden, vdd):
    """(wrong, unsettled, undecided) node lists of one run's two looks."""
    wrong, unsettled, undecided = [], [], []
    for i, n in enumerate(names):
        b, c = r[f"b{i}"], r[f"c{i}"]
        if logic(c, vdd) != golden[n]:
            wrong.append(n)
        if logic(b, vdd) != logic(c, vdd):
            unsettled.append(n)
        if not decided(c, vdd) and n not in golden["_weak"]:
            undecided.append(n)
    return wrong, unsettled, undecided


def bracket(runs, prop):
    """(lo, hi) of a property over the runs: hi = smallest charge showing it, lo = largest
    charge below hi not showing it (0 if none); (None, None) if never shown."""
    fails = sorted(r["q"] for r in runs if r[prop])
    if not fails:
        return None, None
    hi = fails[0]
    lo = max([r["q"] for r in runs if r["q"] < hi and not r[prop]], default=0.0)
    return lo, hi


# the run properties whose lowest charge a case reports: (run key, case key); 'early' is the
# stricter reading of the criterion (no late looks), bisected like the upset
FIGURES = (("cross", "qcrit"), ("upset", "upset"), ("early", "early"))


def search(run, st, extra=()):
    """Grid (every point), then bisection of the crossing (st.qcrit), of the upset charge
    and of the charge from which a run is not clean at the first looks ('early')."""
    runs = {}
    props = tuple(p for p, _ in FIGURES if st.qcrit or p != "cross")
    for q in sorted(set(st.grid) | set(extra)):
        runs[q] = run(q)
        if runs[q]["fail"]:
            return list(runs.values()), f"simulation failed at {q:g} fC"
    for prop in props:
        for _ in range(40):
            lo, hi = bracket(runs.values(), prop)
            if hi is None or hi - lo <= max(st.abs_tol, st.rel_tol * hi):
                break
            mid = round((lo + hi) / 2, 3)
            if mid in runs:
                break
            runs[mid] = run(mid)
            if runs[mid]["fail"]:
                return list(runs.values()), f"simulation failed at {mid:g} fC"
    return sorted(runs.values(), key=lambda r: r["q"]), None


def describe(run):
    """Nodes of an upset run: wrong ones, then (unsettled:n) and (undecided:n)."""
    w = list(run["wrong"])
    w += [f"unsettled:{n}" for n in run["unsettled"] if n not in run["wrong"]]
    w += [f"undecided:{n}" for n in run["undecided"] if n not in run["wrong"] and n not in run["unsettled"]]
    return "+".join(w)


def summarise(case, runs, err, st):
    out = {k: case[k] for k in ("dut", "corner", "shape", "node", "hit", "site", "sensitive")}
    out["state"] = case["state"]["name"]
    out["runs"] = runs
    out["error"] = err
    if err:
        return out
    for prop, key in FIGURES:
        lo, hi = bracket(runs, prop)
        out[key] = [lo, hi]
        out[key + "_converged"] = hi is None or hi - lo <= max(st.abs_tol, st.rel_tol * hi)
        # non-monotonic: a charge above the first failure that does not fail
        out[key + "_nonmono"] = hi is not None and any(r["q"] > hi and not r[prop] for r in runs)
    first = next((r for r in runs if r["upset"]), None)
    out["wrong"] = describe(first) if first else ""
    e = next((r for r in runs if r["early"]), None)
    out["early_nodes"] = e["early_nodes"] if e else ""
    # the runs held by a late recovery (criterion_text): their charges
    out["recovered"] = [r["q"] for r in runs if r["recovered"]]
    out["qdel_at_upset"] = first["qdel"] if first else None
    out["max_q"] = max(r["q"] for r in runs)
    out["holds"] = out["upset"][1] is None and out["max_q"] >= st.ceiling
    out["vrange"] = [min(r["smin"] for r in runs), max(r["smax"] for r in runs)]
    return out


# ------------------------------------------------------------------ the matrix
BRIEF = False          # progress: one line per case, or (BRIEF) one per 10 % of the cases
# cases per ngspice session: fixed, so that a run's decks (and with them its results and the
# reuse store's keys) do not depend on --jobs: the same command gives the same figures on
# the 2-core CI machine and on an 8-core one
CHUNK = 8


class Progress:
    def __init__(self, total, label):
        self.total, self.done, self.runs, self.t = total, 0, 0, time.time()
        self.lock = threading.Lock()
        self.label = label

    def step(self, res):
        with self.lock:
            self.done += 1
            self.runs += len(res["runs"])
            if BRIEF:
                if self.done * 10 // self.total != (self.done - 1) * 10 // self.total:
                    print(f"{self.label}: {self.done}/{self.total} cases, {self.runs} transients, "
                          f"{time.time() - self.t:.0f} s", flush=True)
                return
            if res.get("error"):
                what = "ERROR " + res["error"]
            else:
                up, qc = res["upset"][1], res["qcrit"][1]
                what = (f"Qcrit {qc:g}" if qc is not None else "Qcrit -") + \
                       (f", upset {up:g} fC ({res['wrong']})" if up is not None else f", holds to {res['max_q']:g} fC")
            print(f"{self.label} [{self.done}/{self.total}] {time.time() - self.t:6.0f} s  {res['dut']} "
                  f"{res['corner']} {res['shape']} {res['state']} {res['node']} {res['hit']}: {what} "
                  f"({len(res['runs'])} runs)", flush=True)


def state_snapshot(sess, dut, state):
    """The restart initial conditions of a state (snapshot_ic of the golden timeline's
    snapshot RESTART_LEAD before the strike onset), None if the run failed."""
    snap = sess.snapshot(dict(state_values(state), **shape_values("eq1")), dut.tl.T0 - RESTART_LEAD)
    return None if snap is None else snapshot_ic(dut, snap)


def goldens(duts, corners, work, jobs, st):
    """(dut name, corner) -> (state name -> node logic); errors list; (dut name, corner,
    state name) -> the state's restart initial conditions (state_snapshot)."""
    def one(job):
        d, cn = job
        corner = common.corner(cn)
        srcs = []
        s = Session(os.path.join(work, d.name, cn, "golden"), "deck", deck_text(d, corner, srcs, st.breaks), d.tl)
        try:
            res, errs, ics = {}, [], {}
            for state in d.states:
                lv, e = golden_run(s, d, corner, state, srcs)
                errs += e
                if lv is not None and not e:
                    ic = state_snapshot(s, d, state)
                    if ic is None:
                        errs.append(f"{d.name} {cn} {state['name']}: the snapshot run for the restart failed "
                                    f"(see {os.path.relpath(s.path[:-3] + '.log', kit.ROOT)})")
                        continue
                    res[state["name"]] = lv
                    ics[state["name"]] = ic
            return job, res, errs, ics
        finally:
            s.close()
    out, errors, snaps = {}, [], {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for (d, cn), res, errs, ics in ex.map(one, [(d, cn) for d in duts for cn in corners]):
            out[(d.name, cn)] = res
            errors += errs
            snaps.update({(d.name, cn, k): v for k, v in ics.items()})
    return out, errors, snaps


def strike_session(work, dut, corner, sources, breaks, ic, model="cutoff"):
    """A session on the restart deck of one state (ic: its state_snapshot; model: deck_text's)."""
    return Session(work, "deck", deck_text(dut, corner, sources, breaks, model, ic), restart_timeline(dut.tl))


def cases_of(d, cn, shapes, golden, sensitive_only, nodes=None, hold_only=False):
    """Cases of one DUT and corner: every struck node, every state with a golden run, every
    drain type on the node (N = charge removed, P = charge added); 'sensitive' = the hit
    that pushes the node away from its value (N on a 1, P on a 0)."""
    out = []
    for st in d.states:
        lv = golden.get(st["name"])
        if lv is None or (hold_only and not st["hold"]):
            continue
        for node, types in d.strike.items():
            if nodes and node not in nodes:
                continue
            for typ in ("nmos", "pmos"):
                if typ not in types:
                    continue
                hit = "N" if typ == "nmos" else "P"
                sens = (lv[node] == 1) == (hit == "N")
                if sensitive_only and not sens:
                    continue
                for sh in shapes:
                    out.append(dict(dut=d.name, corner=cn, shape=sh, state=st, node=node, hit=hit,
                                    site=types[typ], sensitive=sens))
    return out


def run_matrix(duts, corners, shapes, work, jobs, st=FULL, sensitive_only=(), nodes_of=None,
               extra_q=None, label="seu", hold_only=()):
    """Run every case; returns (results list, errors list, golden info).

    duts: dut.Dut objects (any netlist: schematic, extracted, generated copies); corners:
    names from tech/corners.tsv; shapes: names of pulses.SHAPES. Options per DUT name:
    sensitive_only (only the hit that pushes a node away from its value), hold_only (only
    the states the model calls holding), nodes_of (name -> struck-node subset), extra_q
    (name -> charges to run besides the grid). st: Settings (FULL or CHECK)."""
    t = time.time()
    for d in duts:
        bad = [n for n in (nodes_of or {}).get(d.name) or () if n not in d.strike]
        if bad:
            raise BenchError(f"{d.name}: no storage node {', '.join(bad)} (struck nodes: {', '.join(d.strike)})")
    gold, errors, snaps = goldens(duts, corners, work, jobs, st)
    bydut = {d.name: d for d in duts}
    groups = []
    for d in duts:
        for cn in corners:
            cs = cases_of(d, cn, shapes, gold[(d.name, cn)], d.name in sensitive_only,
                          (nodes_of or {}).get(d.name), d.name in hold_only)
            if cs:
                groups.append((d, cn, cs))
    total = sum(len(cs) for _, _, cs in groups)
    print(f"{label}: {len(duts)} DUT(s), {len(corners)} corner(s): golden runs done in "
          f"{time.time() - t:.0f} s; {total} cases on {jobs} process(es)", flush=True)
    chunks = []
    for d, cn, cs in groups:
        for stn in sorted({c["state"]["name"] for c in cs}):
            sc = sorted((c for c in cs if c["state"]["name"] == stn), key=lambda c: (c["node"], c["hit"], c["shape"]))
            n = math.ceil(len(sc) / CHUNK)
            for k in range(n):
                chunks.append((d, cn, sc[k::n], f"{stn}_{k}"))
    chunks.sort(key=lambda ch: -len(ch[0].ports) * len(ch[2]))
    prog = Progress(total, label)

    def work_chunk(ch):
        d, cn, cs, k = ch
        corner = common.corner(cn)
        keys = sorted({(c["node"], c["hit"]) for c in cs})
        srcs = [(i, n, h) for i, (n, h) in enumerate(keys)]
        tagof = {(n, h): i for i, n, h in srcs}
        s = strike_session(os.path.join(work, d.name, cn, f"chunk_{k}"), d, corner, srcs, st.breaks,
                           snaps[(d.name, cn, cs[0]["state"]["name"])])
        out = []
        try:
            for c in cs:
                c["tag"] = tagof[(c["node"], c["hit"])]
                g = gold[(d.name, cn)][c["state"]["name"]]
                res_runs, err = search(lambda q: strike_run(s, d, corner, c, q, g, srcs), st,
                                       (extra_q or {}).get(d.name, ()))
                res = summarise(c, res_runs, err, st)
                prog.step(res)
                out.append(res)
        finally:
            s.close()
        return out

    results = []
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        for out in ex.map(work_chunk, chunks):
            results += out
    errors += [f"{r['dut']} {r['corner']} {r['shape']} {r['state']} {r['node']} {r['hit']}: {r['error']}"
               for r in results if r.get("error")]
    nruns = sum(len(r["runs"]) for r in results)
    print(f"{label}: {total} cases, {nruns} transients in {time.time() - t:.0f} s", flush=True)
    ginfo = {f"{dn}|{cn}|{st}": dict(logic={k: v for k, v in lv.items() if k != "_weak"}, weak=lv["_weak"])
             for (dn, cn), sts in gold.items() for st, lv in sts.items()}
    return results, errors, ginfo
