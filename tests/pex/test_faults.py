#!/usr/bin/env python3
"""Planted faults: the Magic + netgen check (checks/pex.py) and the functional check
(bench/func.py) must fail on damaged copies of the schematics and pass on the originals.

    python3 tests/pex/test_faults.py [--jobs N]

Damaged copies are written to build/tests/pex/ (never into cells/):
  w_<cell>        every cell with devices: the first device's W times 1.5
                  -> pex must fail (netgen: property errors, or no unique match where the
                  damage breaks a symmetry, e.g. hvdcb_x2's twin chains)
  cel2_swap       hvcel2_x1, PMOS stack with its two gate inputs swapped (A on the device at
                  Y, B on the device at VDD) -> LVS must fail. (The function is unchanged,
                  so the functional check passes on it: only LVS can see this one.)
  cel2_cut        hvcel2_x1, NMOS stack inner node cut (the lower device's drain on its own
                  net) -> LVS must fail and the functional check (tt, on the schematic) must fail
  tinv_swap       hvtinv_x1, data and enable swapped (A and E exchanged on every device)
                  -> LVS must fail and the functional check must fail
The originals: pex must pass for hvcel2_x1 and hvtinv_x1, and the functional check on
their original schematics (same bench, same settings) must pass, so each failure above is
caused by the damage. Prints one line per case; exit 0 when every case behaves, 1 otherwise.
"""
import argparse
import concurrent.futures as cf
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import cdl  # noqa: E402
import func  # noqa: E402
import kit  # noqa: E402
import pex  # noqa: E402

OUT = os.path.join(ROOT, "build", "tests", "pex")
FUNC_CORNER = "tt"


def schematic(cell):
    return kit.family_file(kit.cell_entry(cell), ".spice")


def damaged(cell, name, edit):
    """Write a copy of the cell's schematic with edit(tokens) applied to its device lines of
    subckt `cell`; fail if the edit changed nothing."""
    src = open(schematic(cell)).read().splitlines()
    out, inside, changed = [], False, False
    for line in src:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            inside = t[1] == cell
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0].lower().startswith("x"):
            new = edit(list(t))
            if new != t:
                changed = True
                line = " ".join(new)
        out.append(line)
    if not changed:
        raise kit.CheckError(f"damage {name} changed nothing in {schematic(cell)}")
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name + ".spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    cdl.read_subckts(path)  # still a well-formed schematic
    return path


def once(fn):
    """Edit applied to the first device only."""
    state = {"done": False}

    def edit(t):
        if state["done"]:
            return t
        state["done"] = True
        return fn(t)
    return edit


def scale_w(t):
    out = []
    for p in t:
        k, _, v = p.partition("=")
        if k.lower() == "w":
            m = re.match(r"^([0-9.]+)(u?)$", v)
            if not m:
                raise kit.CheckError(f"cannot read W '{v}'")
            p = f"{k}={float(m.group(1)) * 1.5:g}{m.group(2)}"
        out.append(p)
    return out


def by_name(dev, fn):
    def edit(t):
        return fn(t) if t[0] == dev else t
    return edit


def set_gate(net):
    def fn(t):
        t[2] = net
        return t
    return fn


def set_drain(net):
    def fn(t):
        t[1] = net
        return t
    return fn


def chain(*edits):
    def edit(t):
        for e in edits:
            t = e(t)
        return t
    return edit


def swap_nets(a, b):
    def edit(t):
        return [b if x == a else a if x == b else x for x in t]
    return edit


def run_lvs(cell, sch, tag):
    ok, line = pex.run_pex(cell, schematic=sch, run_dir=os.path.join(OUT, "run", tag), publish_out=False)
    return ok, line


def run_func(cell, sch, tag):
    ok, line = func.run_one(cell, FUNC_CORNER, netlist=os.path.abspath(sch), subckt=cell,
                            work=os.path.join(OUT, "func", tag))
    return ok, line


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    cases = []   # (label, function, args, want_ok, extra check on the line)
    try:
        for e in kit.read_cell_list():
            c = e["name"]
            subs = cdl.read_subckts(schematic(c))
            if c in subs and subs[c][1]:
                sch = damaged(c, f"w_{c}", once(scale_w))
                cases.append((f"W x1.5 {c}: pex", run_lvs, (c, sch, f"w_{c}"), False, None))
        cel2, tinv = "hvcel2_x1", "hvtinv_x1"
        swap = damaged(cel2, "cel2_swap", chain(by_name("XMP1", set_gate("B")), by_name("XMP2", set_gate("A"))))
        cut = damaged(cel2, "cel2_cut", by_name("XMN1", set_drain("NM_CUT")))
        tsw = damaged(tinv, "tinv_swap", swap_nets("A", "E"))
        cases += [
            ("original hvcel2_x1: pex", run_lvs, (cel2, None, "orig_cel2"), True, None),
            ("original hvtinv_x1: pex", run_lvs, (tinv, None, "orig_tinv"), True, None),
            ("original hvcel2_x1 schematic: func", run_func, (cel2, schematic(cel2), "orig_cel2"), True, None),
            ("original hvtinv_x1 schematic: func", run_func, (tinv, schematic(tinv), "orig_tinv"), True, None),
            ("cel2_swap (PMOS stack inputs swapped): pex", run_lvs, (cel2, swap, "cel2_swap"), False, None),
            ("cel2_swap (PMOS stack inputs swapped): func", run_func, (cel2, swap, "cel2_swap"), None, None),
            ("cel2_cut (NMOS inner node cut): pex", run_lvs, (cel2, cut, "cel2_cut"), False, None),
            ("cel2_cut (NMOS inner node cut): func", run_func, (cel2, cut, "cel2_cut"), False, None),
            ("tinv_swap (data and enable swapped): pex", run_lvs, (tinv, tsw, "tinv_swap"), False, None),
            ("tinv_swap (data and enable swapped): func", run_func, (tinv, tsw, "tinv_swap"), False, None),
        ]
        bad = 0
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            futs = [ex.submit(fn, *args) for _, fn, args, _, _ in cases]
            for (label, _, _, want, must), fu in zip(cases, futs):
                ok, line = fu.result()
                if want is None:
                    verdict = "info"
                elif ok == want and (must is None or must in line):
                    verdict = "as expected"
                else:
                    verdict = "WRONG"
                    bad += 1
                want_s = "-" if want is None else ("pass" if want else "fail")
                print(f"fault {label}: wanted {want_s}, got {'pass' if ok else 'fail'}: {verdict} | {line}")
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    print(f"faults: {len(cases) - bad}/{len(cases)} cases as expected" + ("" if not bad else " - FAILED"))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
