#!/usr/bin/env python3
"""Slice extraction and shift test: Magic extraction of the slice GDS, then ngspice shifts a
known bit pattern in through SI with CLK, and after every step (each SI change and each
clock edge) Q0, Q1 and SO are compared with the slice's Verilog model run by Icarus on the
same vectors.

    slice_sim.py SLICE [--corner NAME ...] [--netlist FILE | --schematic] [--gds FILE]
                 [--extract-only | --no-extract] [--pattern FILE] [--run-dir DIR]
                 [--jobs N] [--verdict FILE]

Extraction (default, or --extract-only to stop after it): checks/pex.py's Magic run
(checks/magic_extract.tcl) on build/slice/SLICE.gds, top cell SLICE, flattened, the cells'
own labels dropped (only the slice's top-level labels name nets: the cells' internal labels
share names, S1, CKA ..., and Magic would merge them), the slice's ports as the .subckt pins.
Twice: devices only, compared by netgen (kit setup) with the slice's structural netlist and
its cells' X-form schematics (unique match, no property errors, pins equal to the slice's
ports, and the subckt line's ports in the slice's interface order: its Verilog model's, then
VDD VSS), and with every wire R and C (extresist, cthresh 0, rthresh 0). Published as
build/slice/SLICE/pex/SLICE.spice (R and C) and SLICE.lvs.spice; run folder
build/slice/SLICE/pex/run. --no-extract simulates the published extraction.
--netlist FILE simulates a structural netlist of the slice (its .subckt SLICE: X instances of
our cells, e.g. a damaged copy) on the cells' hand-written schematics instead, without
extraction; --schematic does so with slices/<folder>/<folder>.spice.

Shift test, per corner (default every corner of tech/corners.tsv): the bits of
tests/cases/slice/shift.pattern (or --pattern), three steps per bit: SI takes the bit (CLK
low), CLK rises, CLK falls; every step lasts STEP (10 ns: the slowest output settles in
1.4 ns at ss, and every output is read 0.1 ns before the next step), so CLK's period is 3
STEP with a high phase of one STEP. Input edges, loads and thresholds are
bench/func.py's (100 ps 10-90 % edges from ideal sources, 10 fF on every output; a 1 reads
>= 90 % VDD, a 0 <= 10 % VDD, tech/spec.tsv func.rail, 0.1 ns before the next step), its deck
and its reading of the model (func.walk_deck, func.run_model, func.check_walk): an X of the
model is accepted only before an output's first known value. Every output change must also
show its 50 % crossing (shift_fails). The slowest output (50 % crossing after the start of
the step that changes it; slowest) is reported against STEP. A plot of the run (inputs,
outputs, the model's values) goes to the run folder (build/slice/SLICE/sim/<corner>/shift.png).
One progress line per step of the run; the last line is the verdict.
Exit 0 pass, 1 fail, 2 error.
"""
import argparse
import concurrent.futures as cf
import os
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "checks"))
import func  # noqa: E402
import pex  # noqa: E402
import slices  # noqa: E402
import spice  # noqa: E402
from spice import kit  # noqa: E402

PATTERN = os.path.join(kit.ROOT, "tests", "cases", "slice", "shift.pattern")
MIN_BITS = 8
STEP = 10e-9
INPUTS = ("SI", "CLK")
OUTPUTS = ("Q0", "Q1", "SO")


def say(msg):
    print(msg, flush=True)


# ------------------------------------------------------------------ extraction
def pex_paths(name):
    d = slices.run_dir(name, "pex")
    return os.path.join(d, name + ".spice"), os.path.join(d, name + ".lvs.spice")


def extract(name, gds):
    """Magic extraction of the slice (devices, then R and C), netgen against the slice's
    structural netlist. Returns (ok, verdict line)."""
    ports, _ = slices.read_structure(name)
    work = os.path.abspath(slices.run_dir(name, "pex", "run"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rc_out, lvs_out = pex_paths(name)
    for stale in (rc_out, lvs_out):
        if os.path.exists(stale):
            os.remove(stale)
    t0 = time.time()
    say(f"slice_sim {name}: Magic extraction, devices only ({os.path.relpath(gds, kit.ROOT)})")
    lvs_net = pex.magic_extract(gds, name, "", work, "lvs", ports, sublabels="drop")
    t1 = time.time()
    say(f"slice_sim {name}: Magic extraction with R and C ({t1 - t0:.0f} s so far)")
    rc_net = pex.magic_extract(gds, name, "", work, "rc", ports, sublabels="drop")
    t2 = time.time()
    _, lports, ldevs, _, _ = pex.read_netlist(lvs_net)
    _, rports, rdevs, nr, nc = pex.read_netlist(rc_net)
    sch = os.path.join(work, name + ".sch.spice")
    text = slices.hier_cdl(name, form="x")
    with open(sch + ".tmp", "w") as f:
        f.write(text)
    os.replace(sch + ".tmp", sch)
    say(f"slice_sim {name}: netgen, extracted devices against the structural netlist ({t2 - t1:.0f} s for R and C)")
    problems = []
    if sorted(lports) != sorted(ports) or sorted(rports) != sorted(ports):
        problems.append(f"extracted ports {lports} / {rports} differ from the slice's ports {ports}")
    if len(rdevs) != len(ldevs):
        problems.append(f"R-C netlist has {len(rdevs)} devices, LVS netlist {len(ldevs)}")
    ok, reason, _ = pex.netgen_lvs(lvs_net, name + "_flat", sch, name, work)
    if not ok:
        problems.append(f"netgen: {reason}")
    note = slices.order_note(name, ports)
    if note:
        problems.append(note)
    # the times go to the log, not into the verdict (the report quotes the verdict)
    say(f"slice_sim {name}: Magic {t1 - t0:.0f} s devices, {t2 - t1:.0f} s R and C, netgen {time.time() - t2:.0f} s")
    summary = f"{len(ldevs)} devices, {nr} R, {nc} C"
    if problems:
        return False, f"pex {name}: MISMATCH: {'; '.join(problems)} ({summary}; {work})"
    pex.publish(rc_net, rc_out)
    pex.publish(lvs_net, lvs_out)
    return True, f"pex {name}: {reason}, R and C extracted ({summary})"


# ------------------------------------------------------------------ shift test
def read_pattern(path):
    """The bits of a pattern file (0/1 tokens, '#' comments)."""
    if not os.path.exists(path):
        raise kit.CheckError(f"pattern missing: {path}")
    bits = []
    for n, line in enumerate(open(path), 1):
        for tok in line.split("#", 1)[0].split():
            if tok not in ("0", "1"):
                raise kit.CheckError(f"{path}:{n}: '{tok}' is not a bit (want 0 or 1)")
            bits.append(int(tok))
    if len(bits) < MIN_BITS:
        raise kit.CheckError(f"{path}: {len(bits)} bits, want at least {MIN_BITS}")
    runs = {(bits[k], bits[k + 1]) for k in range(len(bits) - 1)}
    missing = [f"{a}{b}" for a in (0, 1) for b in (0, 1) if (a, b) not in runs]
    if missing:
        raise kit.CheckError(f"{path}: the pattern lacks the bit sequence(s) {', '.join(missing)}")
    return bits


def vectors(bits):
    """Three steps per bit: SI takes the bit (CLK 0), CLK rises, CLK falls."""
    vecs = []
    for b in bits:
        vecs += [dict(SI=b, CLK=0), dict(SI=b, CLK=1), dict(SI=b, CLK=0)]
    return vecs


def delay_meas(outputs, exp, step, vdd):
    """.meas lines: for each step that changes a known output, the time from the start of the
    step (its input edge) to the output's 50 % crossing."""
    lines, keys = [], []
    for k in range(1, len(exp)):
        for i, o in enumerate(outputs):
            a, b = exp[k - 1][o], exp[k][o]
            if a in "01" and b in "01" and a != b:
                t = k * step
                lines.append(f".meas tran d{k}_{i} TRIG AT={t:.6e} TARG v({o}) VAL={vdd / 2:g} TD={t:.6e} CROSS=1")
                keys.append((f"d{k}_{i}", o, k))
    return "\n".join(lines), keys


def read_print(stdout, names):
    """The .print table of a batch run: {name: [values]} with 'time' first."""
    cols = ["time"] + names
    data = {c: [] for c in cols}
    for line in stdout.splitlines():
        t = line.split()
        if len(t) == len(cols) + 1 and t[0].isdigit():
            try:
                vals = [float(x) for x in t[1:]]
            except ValueError:
                continue
            for c, v in zip(cols, vals):
                data[c].append(v)
    return data


def plot(path, name, corner, data, vecs, exp, step, vdd, fails):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sigs = list(INPUTS) + list(OUTPUTS)
    fig, axs = plt.subplots(len(sigs), 1, figsize=(12, 1.3 * len(sigs) + 1), sharex=True)
    t = [x * 1e9 for x in data["time"]]
    for ax, s in zip(axs, sigs):
        ax.plot(t, data.get(s, []), lw=0.9, color="C0", label="ngspice")
        if s in OUTPUTS:
            for k, e in enumerate(exp):
                at = ((k + 1) * step - 0.1e-9) * 1e9
                if e[s] in "01":
                    ax.plot([at], [int(e[s]) * vdd], marker="_", ms=9, mew=2, color="C3")
                else:
                    ax.plot([at], [vdd / 2], marker="x", ms=5, color="0.6")
            ax.axhline((1 - func.RAIL_FRAC) * vdd, color="0.8", lw=0.6, ls=":")
            ax.axhline(func.RAIL_FRAC * vdd, color="0.8", lw=0.6, ls=":")
        ax.set_ylabel(s, rotation=0, ha="right", va="center")
        ax.set_ylim(-0.3, vdd + 0.3)
        ax.set_yticks([])
    axs[0].set_title(f"{name} shift test, corner {corner}: ngspice (blue), model at each read (red; grey x: X)"
                     f"{' - FAIL' if fails else ''}", fontsize=10)
    axs[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(path + ".tmp.png", dpi=110)
    plt.close(fig)
    os.replace(path + ".tmp.png", path)


def shift_fails(outs, vecs, exp, meas, keys, vdd):
    """The shift test's verdict on its measurements: bench/func.py's check_walk (every output at
    every step against the model) and a 50 % crossing for every output change that delay_meas
    asked for (keys). Returns (failure texts, [(delay, output, step)] of the crossings)."""
    fails = func.check_walk(outs, vecs, exp, meas, vdd)
    slow = [(meas[k], o, s) for k, o, s in keys if k in meas]
    if len(slow) != len(keys):
        fails.append(f"{len(keys) - len(slow)} output changes without a 50 % crossing")
    return fails, slow


def slowest(slow):
    """The slowest output change, (delay, output, step) of the greatest delay: the verdict line's
    'slowest' figure, against STEP."""
    return max(slow)


def floating_nodes(netlist, subckt):
    """Nodes of .subckt `subckt` that only capacitors touch (no device, resistor or port):
    a well without a tie, say. Their DC level is undefined and ngspice's operating point
    fails on them (singular matrix)."""
    text = open(netlist).read().replace("\n+", " ")
    inside, ports, cap, other = False, set(), set(), set()
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            inside = t[1] == subckt
            if inside:
                ports = set(t[2:])
            continue
        if k == ".ends":
            inside = False
        if not inside:
            continue
        if k[0] == "c":
            cap.update(t[1:3])
        elif k[0] in "rxm":
            nodes = [x for x in t[1:] if "=" not in x]
            other.update(nodes[:-1] if k[0] in "xm" else nodes[:2])
    return sorted(n for n in cap - other - ports if n != "0")


def simulate(name, netlist, subckt, corner_name, work, pattern, what):
    """Returns (ok, verdict line)."""
    corner = func.corner_by_name(corner_name)
    vdd = corner["vdd"]
    spice.prepare_dir(work)
    model = slices.slice_file(name, ".v")
    ins, outs = func.model_ports(name, model)
    if sorted(ins) != sorted(INPUTS) or sorted(outs) != sorted(OUTPUTS):
        raise kit.CheckError(f"{model}: want inputs {' '.join(INPUTS)} and outputs {' '.join(OUTPUTS)}, "
                             f"has {' '.join(ins)} / {' '.join(outs)}")
    bits = read_pattern(pattern)
    vecs = vectors(bits)
    exp = func.run_model(name, ins, outs, vecs, work, model=model)
    step = STEP
    meas_text, keys = delay_meas(outs, exp, step, vdd)
    extra = meas_text + "\n.width out=256\n.print tran " + " ".join(f"v({s})" for s in list(INPUTS) + list(OUTPUTS))
    floating = floating_nodes(netlist, subckt)
    if floating:
        # A node that only capacitors touch (a well tied to nothing) is a layout defect: no
        # shunt is added to make it simulate.
        return False, (f"{len(floating)} node(s) of {netlist} with capacitors only, tied to nothing "
                       f"({', '.join(floating[:3])}{' ...' if len(floating) > 3 else ''}): a layout defect")
    deck = os.path.join(work, f"shift_{corner_name}.sp")
    with open(deck + ".tmp", "w") as f:
        f.write(func.walk_deck(name, netlist, subckt, corner, ins, outs, vecs, step, set(), extra))
    os.replace(deck + ".tmp", deck)
    t0 = time.time()
    say(f"slice_sim {name} {corner_name}: ngspice, {len(bits)} bits, {len(vecs)} steps of {step * 1e9:g} ns ({what})")
    stdout, meas = spice.run(deck)
    say(f"slice_sim {name} {corner_name}: ngspice {time.time() - t0:.0f} s")
    fails, slow = shift_fails(outs, vecs, exp, meas, keys, vdd)
    data = read_print(stdout, [s for s in list(INPUTS) + list(OUTPUTS)])
    if data["time"]:
        plot(os.path.join(work, "shift.png"), name, corner_name, data, vecs, exp, step, vdd, fails)
    changes = len(keys)
    if fails:
        more = f" (+{len(fails) - 3} more)" if len(fails) > 3 else ""
        return False, f"sim {name} {corner_name}: FAIL: {'; '.join(fails[:3])}{more} ({what}; {work})"
    d, o, s = slowest(slow)
    return True, (f"sim {name} {corner_name}: pass ({what}; {len(bits)} bits, {len(vecs)} steps of "
                  f"{step * 1e9:g} ns, {changes} output changes match the model; slowest {o} "
                  f"{d * 1e9:.2f} ns after its edge (step {s}))")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("slice")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--netlist")
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--gds")
    ap.add_argument("--extract-only", action="store_true")
    ap.add_argument("--no-extract", action="store_true")
    ap.add_argument("--pattern", default=PATTERN)
    ap.add_argument("--run-dir")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--verdict")
    a = ap.parse_args()
    corners = a.corner or func.default_corners()
    name = a.slice
    try:
        slices.slice_entry(name)
        for c in corners:
            func.corner_by_name(c)
        if a.netlist and a.schematic:
            raise kit.CheckError("--netlist and --schematic exclude each other")
        structural = a.netlist or (slices.slice_file(name, ".spice") if a.schematic else None)
        if structural and (a.extract_only or a.no_extract or a.gds):
            raise kit.CheckError("--netlist/--schematic simulate without extraction: no --gds, --extract-only, --no-extract")
        if a.extract_only and a.no_extract:
            raise kit.CheckError("--extract-only and --no-extract exclude each other")
        read_pattern(a.pattern)
        lines, ok_all = [], True
        if structural:
            if not os.path.exists(structural):
                raise kit.CheckError(f"netlist missing: {structural}")
            structural = os.path.abspath(structural)
            base = a.run_dir or slices.run_dir(name, "sim_netlist")
            os.makedirs(base, exist_ok=True)
            netlist = os.path.join(os.path.abspath(base), name + ".sch.spice")
            with open(netlist + ".tmp", "w") as f:
                f.write(slices.hier_cdl(name, structural, form="x"))
            os.replace(netlist + ".tmp", netlist)
            subckt = name
            what = f"structural netlist {os.path.basename(structural)} on the cells' schematics"
        else:
            base = a.run_dir or slices.run_dir(name, "sim")
            if not a.no_extract:
                gds = os.path.abspath(a.gds or slices.gds(name))
                if not os.path.exists(gds):
                    raise kit.CheckError(f"layout missing: {gds} (run make slice first)")
                ok, line = extract(name, gds)
                say(line)
                lines.append(line)
                ok_all &= ok
                if not ok or a.extract_only:
                    if a.verdict:
                        write_verdict(a.verdict, line)
                    sys.exit(0 if ok else 1)
            netlist, _ = pex_paths(name)
            if not os.path.exists(netlist):
                raise kit.CheckError(f"extracted netlist missing: {netlist} (run slice_sim.py {name} --extract-only first)")
            subckt = name + "_flat"
            what = "extracted R-C netlist"
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = {ex.submit(simulate, name, netlist, subckt, c, os.path.abspath(os.path.join(base, c)), a.pattern,
                              what): c for c in corners}
            res = {}
            for fu in cf.as_completed(futs):
                ok, line = fu.result()
                say(line)
                res[futs[fu]] = (ok, line)
        ok_sim, final = func.corner_verdict(name, corners, res)
        ok_all &= ok_sim
        if a.verdict:
            write_verdict(a.verdict, final)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(final)
    sys.exit(0 if ok_all else 1)


def write_verdict(path, line):
    with open(path + ".tmp", "w") as f:
        f.write(line + "\n")
    os.replace(path + ".tmp", path)


if __name__ == "__main__":
    main()
