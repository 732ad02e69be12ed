#!/usr/bin/env python3
"""Magic extraction of a cell in its row context and netgen LVS of it against the
schematic context.

    pex.py CELL [--gds FILE] [--schematic FILE] [--run-dir DIR] [--no-publish]

Steps, all under the run folder (default build/pex/run/CELL):
  1. Magic (kit magicrc, checks/magic_extract.tcl) flattens CELL_ctx of build/drc/CELL.gds
     and extracts it twice: devices only (LVS) and with device junction parameters, every
     wire R and C (ext2spice cthresh 0 rthresh 0, extresist).
  2. netgen (kit setup ihp-sg13g2_setup.tcl) compares the device netlist with the X-form
     context netlist built by checks/cdl.py from the hand-written schematics (the cell
     connected by position in its interface order). Passes only on "Circuits match uniquely"
     AND no "Property errors" AND no pin mismatch.
  3. The extracted port names must be exactly the schematic's pins, and its subckt line must
     list them in the interface order (its Verilog model's ports, then VDD VSS).
  4. Fill and tap cells: the cell alone (build/gds/CELL.gds) is extracted too and must
     hold no device at all.
Unless --no-publish (used by the damage tests), the netlists are published as
build/pex/CELL.spice (R and C), build/pex/CELL.lvs.spice (devices only) and, for fill and
tap cells, build/pex/CELL.alone.spice (the cell alone), written under
a temporary name and renamed, each in the one form of canonical_rc (sub-nodes named from the
devices, R and C lines sorted). Magic runs so that one layout gives one netlist (see
magic_extract): it named, ordered and rounded the resistor network differently on every
run, and the simulations of a deck whose start is not fully defined follow that.

Exit 0 match, 1 mismatch, 2 error. One verdict line on stdout.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdl  # noqa: E402
import kit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
TCL = os.path.join(HERE, "magic_extract.tcl")
UNIQUE = "Final result: Circuits match uniquely."


def magic_rc():
    return kit.kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")


def netgen_setup():
    return kit.kit_file("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")


def netgen_tolerance(model):
    """{property: relative tolerance} that the kit's netgen setup gives a device model (its
    `property ... tolerance {w 0.01} {l 0.01}` in the block whose device list holds the model;
    both circuits' lines must agree)."""
    path = netgen_setup()
    found = None
    for block in re.split(r"^\s*set devices \{\}\s*$", open(path).read(), flags=re.M)[1:]:
        if model not in re.findall(r"^\s*lappend devices (\S+)", block, re.M):
            continue
        tols = [dict((k, float(v)) for k, v in re.findall(r"\{(\w+) ([-+0-9.eE]+)\}", m))
                for m in re.findall(r'^\s*property\s+"[^"]*"\s+tolerance (.*)$', block, re.M)]
        if not tols or any(t != tols[0] for t in tols) or found is not None:
            raise kit.CheckError(f"{kit.shown(path)}: no single tolerance of {model} ({tols or 'none'})")
        found = tols[0]
    if found is None:
        raise kit.CheckError(f"{kit.shown(path)}: device {model} is in no device list")
    return found


# Magic keys its resistance extraction's tables by memory address, so the names and order of
# the resistor nodes, and the last digits of some values, follow where its allocations land;
# with address randomisation that changes from run to run. Magic therefore runs without it
# (setarch -R), from a scratch folder of a fixed-length name (tuffpex and 8 random characters,
# in the system's temporary folder) holding its own copies of the GDS and the script, with a
# fixed environment and only relative names: the allocations then do not depend on the
# clone's path or the caller's environment, and one layout gives one netlist (checked:
# extractions of hvdff_rh1 from run folders and environments of different lengths were
# identical byte for byte).


def magic_extract(gds, top, dut, run_dir, mode, ports, sublabels="keep"):
    """Run checks/magic_extract.tcl; return the path of the netlist it wrote (in run_dir).
    `ports`: the schematic's pin names; other labels of the cell (its storage nodes) only
    name nets. sublabels "drop": only the top cell's own labels name nets (a slice of several
    cells). No wall-clock limit: a verdict never depends on seconds (the run ends or fails by
    itself)."""
    if not os.path.exists(gds):
        raise kit.CheckError(f"layout missing: {gds} (run make first)")
    os.makedirs(run_dir, exist_ok=True)
    work = tempfile.mkdtemp(prefix="tuffpex")
    try:
        shutil.copyfile(gds, os.path.join(work, "in.gds"))
        shutil.copyfile(TCL, os.path.join(work, "extract.tcl"))
        env = {"PATH": os.environ.get("PATH", ""), "HOME": work, "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
               "PDK": "ihp-sg13g2", "PEX_GDS": "in.gds", "PEX_TOP": top, "PEX_DUT": dut, "PEX_DIR": ".",
               "PEX_MODE": mode, "PEX_PORTS": " ".join(ports), "PEX_SUBLABELS": sublabels}
        cmd = ["setarch", os.uname().machine, "-R", "magic", "-dnull", "-noconsole", "-rcfile", magic_rc(),
               "extract.tcl"]
        p = subprocess.run(cmd, cwd=work, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for f in os.listdir(work):
            if f not in ("in.gds", "extract.tcl") and os.path.isfile(os.path.join(work, f)):
                shutil.copyfile(os.path.join(work, f), os.path.join(run_dir, f))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    with open(os.path.join(run_dir, f"magic_{top}_{mode}.log"), "w") as f:
        f.write(p.stdout)
    m = re.search(r"^PEX-ERROR: (.*)$", p.stdout, re.M)
    if m:
        raise kit.CheckError(f"magic: {m.group(1)}")
    out = os.path.join(run_dir, f"{top}.{mode}.spice")
    if "PEX-DONE" not in p.stdout or not os.path.exists(out):
        raise kit.CheckError(f"magic extraction of {top} ({mode}) failed, see {run_dir}")
    return out


def read_netlist(path):
    """(subckt name, ports, device lines, R count, C count) of a one-subckt extracted file."""
    name, ports, devs, nr, nc = None, None, [], 0, 0
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            if name is not None:
                raise kit.CheckError(f"{path}: more than one .subckt")
            name, ports = t[1], t[2:]
        elif k[0] == "x" or k[0] == "m":
            devs.append(t)
        elif k[0] == "r":
            nr += 1
        elif k[0] == "c":
            nc += 1
    if name is None:
        raise kit.CheckError(f"{path}: malformed netlist, no .subckt")
    return name, ports, devs, nr, nc


def netgen_lvs(layout, lay_cell, schem, sch_cell, run_dir):
    """Returns (ok, reason, report path)."""
    out = os.path.join(run_dir, "netgen.out")
    cmd = ["netgen", "-batch", "lvs", f"{layout} {lay_cell}", f"{schem} {sch_cell}", netgen_setup(), out]
    p = subprocess.run(cmd, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, "netgen.log"), "w") as f:
        f.write(p.stdout)
    if not os.path.exists(out):
        raise kit.CheckError(f"netgen wrote no report ({run_dir}/netgen.log)")
    text = open(out).read() + p.stdout
    if UNIQUE not in text:
        return False, "netlists do not match uniquely", out
    if "Property errors were found" in text:
        return False, "match uniquely but with property errors (W/L)", out
    if re.search(r"failed pin matching|Netlists do not match|Mismatch", text, re.I):
        return False, "pin or net mismatch", out
    return True, "unique match, no property errors", out


SUBNODE = re.compile(r"^(.+)\.[a-z]+\d+$")


def canonical_rc(text):
    """The R-C netlist of one extraction in one form, whatever names and order Magic gave it.
    Magic's resistance extraction keys its tables by memory address, so two runs on the same
    layout (and with them two clean clones) name the resistor nodes differently and list the
    R and C lines in another order; ngspice numbers its matrix by the order in which nodes
    first appear, and a deck whose start is not fully defined (a flip-flop's power-up state,
    a node held only by leakage) then settles differently: hvdff_rh1's CLK hidden power at ss
    moved by 16 % and its pulse width past the Liberty's between two extractions of one GDS.
    Here the device lines keep Magic's order (it is the layout's); each sub-node of a net
    (NET.t3, NET.n0 ...) is renamed from the devices: NET.tK for the K-th sub-node of NET met
    in the device terminals, NET.nK for the others, numbered by their place among the named
    nodes (refined by their resistor and capacitor neighbours until stable); R and C lines are
    sorted and numbered anew. Two extractions of one layout then differ at most in the last
    digits of a value, which magic_extract's fixed runs keep equal too."""
    head, devs, rc, tail = [], [], [], []
    for line in text.replace("\n+", " ").splitlines():
        t = line.split()
        k = t[0][0].upper() if t else ""
        if k in ("X", "M"):
            devs.append(t)
        elif k in ("R", "C") and not t[0].startswith("*"):
            if len(t) < 4:
                raise kit.CheckError(f"extracted netlist: malformed line '{line}'")
            rc.append((k, t[1], t[2], t[3], " ".join(t[4:])))
        elif devs or rc:
            tail.append(line)
        else:
            head.append(line)
    name, count = {}, {}

    def fresh(node, tag):
        root = SUBNODE.match(node).group(1)
        count[(root, tag)] = count.get((root, tag), -1) + 1
        name[node] = f"{root}.{tag}{count[(root, tag)]}"
    for t in devs:
        for node in t[1:5]:
            if SUBNODE.match(node) and node not in name:
                fresh(node, "t")
    rest = sorted({n for _, a, b, _, _ in rc for n in (a, b) if SUBNODE.match(n) and n not in name})
    nbrs = {n: [] for n in rest}
    for k, a, b, v, _ in rc:
        for x, y in ((a, b), (b, a)):
            if x in nbrs:
                nbrs[x].append((k, y, v))
    root = {n: SUBNODE.match(n).group(1) for n in rest}
    label = dict(root)
    known = lambda n: name.get(n, n if not SUBNODE.match(n) else None)  # noqa: E731
    for _ in range(len(rest) + 1):
        new = {n: repr((root[n], sorted((k, known(y) or "?" + label[y], v) for k, y, v in nbrs[n])))
               for n in rest}
        if len(set(new.values())) == len(set(label.values())):
            label = new
            break
        label = new
    for n in sorted(rest, key=lambda n: label[n]):
        fresh(n, "n")
    ren = lambda n: name.get(n, n)  # noqa: E731
    lines = {"R": [], "C": []}
    for k, a, b, v, c in rc:
        a, b = sorted((ren(a), ren(b)))
        lines[k].append((a, b, v, c))
    out = list(head) + [" ".join([t[0]] + [ren(n) for n in t[1:5]] + t[5:]) for t in devs]
    for k in ("R", "C"):
        out += [" ".join(x for x in (f"{k}{i}", a, b, v, c) if x) for i, (a, b, v, c) in enumerate(sorted(lines[k]))]
    return "\n".join(out + tail) + "\n"


def publish(src, dst):
    """An extracted netlist src to dst in canonical_rc's form, under a temporary name."""
    tmp = dst + ".tmp"
    with open(tmp, "w") as f:
        f.write(canonical_rc(open(src).read()))
    os.replace(tmp, dst)


def run_pex(cell, gds=None, schematic=None, run_dir=None, publish_out=True):
    """Returns (ok, verdict text)."""
    entry = kit.cell_entry(cell)
    gds = os.path.abspath(gds or os.path.join(kit.ROOT, "build", "drc", cell + ".gds"))
    run_dir = os.path.abspath(run_dir or os.path.join(kit.ROOT, "build", "pex", "run", cell))
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    top = cell + "_ctx"
    dut = cell + "_0"
    sch_ports = cdl.read_subckts(schematic or kit.family_file(entry, ".spice"))[cell][0]
    lvs_net = magic_extract(gds, top, dut, run_dir, "lvs", sch_ports)
    rc_net = magic_extract(gds, top, dut, run_dir, "rc", sch_ports)
    _, lports, ldevs, _, _ = read_netlist(lvs_net)
    _, rports, rdevs, nr, nc = read_netlist(rc_net)

    sch_text = cdl.context_cdl(cell, schematic, form="x")
    sch = os.path.join(run_dir, top + ".sch.spice")
    with open(sch + ".tmp", "w") as f:
        f.write(sch_text)
    os.replace(sch + ".tmp", sch)
    problems = []
    if sorted(lports) != sorted(sch_ports) or sorted(rports) != sorted(sch_ports):
        problems.append(f"extracted ports {lports} differ from schematic pins {sch_ports}")
    if len(rdevs) != len(ldevs):
        problems.append(f"R-C netlist has {len(rdevs)} devices, LVS netlist {len(ldevs)}")
    ok, reason, report = netgen_lvs(lvs_net, top + "_flat", sch, top, run_dir)
    if not ok:
        problems.append(f"netgen: {reason}")
    note = cdl.order_note(cell, sch_ports)
    if note:
        problems.append(note)

    single, one = "", None
    if entry["kind"] in ("fill", "tap"):
        one = magic_extract(os.path.join(kit.ROOT, "build", "gds", cell + ".gds"), cell, "",
                            os.path.join(run_dir, "single"), "lvs", sch_ports)
        _, _, sdevs, _, _ = read_netlist(one)
        single = f", cell alone: {len(sdevs)} devices"
        if sdevs:
            problems.append(f"{cell} alone holds {len(sdevs)} devices, wants none")

    if publish_out and not problems:
        d = os.path.join(kit.ROOT, "build", "pex")
        publish(rc_net, os.path.join(d, cell + ".spice"))
        publish(lvs_net, os.path.join(d, cell + ".lvs.spice"))
        if one:
            publish(one, os.path.join(d, cell + ".alone.spice"))
    if publish_out and problems:
        for ext in (".spice", ".lvs.spice", ".alone.spice"):
            stale = os.path.join(kit.ROOT, "build", "pex", cell + ext)
            if os.path.exists(stale):
                os.remove(stale)
    summary = f"{len(ldevs)} devices, {nr} R, {nc} C{single}"
    if problems:
        return False, f"pex {cell}: MISMATCH: {'; '.join(problems)} ({summary}; {run_dir})"
    return True, f"pex {cell}: {reason} ({summary})"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--schematic")
    ap.add_argument("--run-dir")
    ap.add_argument("--no-publish", action="store_true")
    a = ap.parse_args()
    try:
        kit.cell_entry(a.cell)
        if a.schematic and not os.path.exists(a.schematic):
            raise kit.CheckError(f"schematic missing: {a.schematic}")
        ok, text = run_pex(a.cell, a.gds, a.schematic, a.run_dir, not a.no_publish)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(text)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
