#!/usr/bin/env python3
"""Write the cells report from what the build measured: the generator's cell table
(build/gds/cells.tsv) and the one-line verdicts of the checks (build/check/...).

    report.py [--out FILE]

Default out: build/reports/cells.md (`make check` writes it; `make reports` copies it into
reports/). No figure that changes from run to run (a wall time) is written.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

B = os.path.join(kit.ROOT, "build")


NO_VERDICT = "no verdict (the check failed before writing one)"


def verdict(kind, name):
    """The last line of a check's verdict file, without its "<check> <cell>:" head. An empty
    verdict, or none beside the log of a run, reads NO_VERDICT; none and no log: not run."""
    p = os.path.join(B, "check", kind, name + ".txt") if kind else os.path.join(B, "check", name + ".txt")
    try:
        lines = open(p, errors="replace").read().strip().splitlines()
    except OSError:
        return NO_VERDICT if os.path.exists(p[:-4] + ".log") else "not run"
    if not lines:
        return NO_VERDICT
    line = lines[-1]
    return line.split(":", 1)[1].strip() if ":" in line else line


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=os.path.join(B, "reports", "cells.md"))
    opts = ap.parse_args()
    tsv = os.path.join(B, "gds", "cells.tsv")
    if not os.path.exists(tsv):
        kit.die(f"{tsv} missing (run make first)")
    rows = [l.rstrip("\n").split("\t") for l in open(tsv) if not l.startswith("#")]
    xor = {}
    xp = os.path.join(B, "check", "xor.txt")
    if os.path.exists(xp):
        for l in open(xp):
            if l.startswith("xor ") and ":" in l:
                n, v = l[4:].split(":", 1)
                xor[n.strip()] = v.strip()
    out = ["# tuffslice cells", "",
           "Written by `make check` (checks/report.py) from what the build measured into build/reports/cells.md;"
           " `make reports` copies it here. Do not edit.", "",
           "| cell | kind | size (um) | area (um2) | devices | DRC in context | LVS (KLayout) | XOR vs kit |",
           "|---|---|---|---|---|---|---|---|"]
    for name, kind, w, h, area, dev in rows:
        out.append(f"| {name} | {kind} | {float(w):.2f} x {float(h):.2f} | {float(area):.2f} | {dev} | "
                   f"{verdict('drc', name)} | {verdict('lvs', name)} | {xor.get(name, 'not run')} |")
    out += ["", f"Abutment array (every cell beside every other, both orientations, rows flipped and not): "
            f"DRC {verdict('drc', 'abut_array')}.", "",
            "How each figure was made:", "",
            "- size, area, devices: `build/cmake/tuffgen --out build` (table `build/gds/cells.tsv`); devices"
            " counted from the schematic the layout was built from.",
            "- DRC: `python3 checks/drc.py build/drc/<cell>.gds` = the kit's `run_drc.py --no_density` (full deck)"
            " on the cell between hvtap cells (device-less cells between hvdecap_8 cells);"
            " the array: `python3 checks/drc.py build/gds/abut_array.gds`.",
            "- LVS: `python3 checks/lvs.py <cell>` = the kit's `run_lvs.py` on the same context against the"
            " hand-written schematic (converted to M-form CDL by `checks/cdl.py`); verdict read from the log.",
            "- XOR: `python3 checks/xor_kit.py --self-test build/gds/*.gds` (Activ, GatPoly, Metal1; 8 orientations;"
            " the self-test plants a mirrored copy of sg13g2_inv_1 and must catch it).", ""]
    out += ["## Node pairs (spacing measured on the GDS)", ""]
    pt = os.path.join(B, "pairs.tsv")
    if os.path.exists(pt):
        out += [f"Check: {verdict('', 'pairs')}.", "",
                "| cell | pair | halves | judged on | distance (um) | minimum (um) | all shapes, same layer (um) | verdict |",
                "|---|---|---|---|---|---|---|---|"]
        for l in open(pt):
            if l.startswith("#"):
                continue
            c, a, b, mn, ha, hb, drain, allsh, problem, on = l.rstrip("\n").split("\t")
            out.append(f"| {c} | {a} / {b} | {ha} / {hb} | {on} | {drain} | {mn} | {allsh} | {problem} |")
        out += ["", "Command: `python3 checks/pair_spacing.py --self-test --tsv build/pairs.tsv` (klayout.db on"
                " build/gds/<cell>.gds: nets traced from the labels through Metal2, Metal1, contacts, poly and"
                " diffusion; a node's drains are all diffusion of its net; halves are the two rows of a"
                " double-height cell, left/right of a single-height one; the self-test must catch the damaged"
                " pair lists of tests/cases/pairs/). Judged: halves and drain-to-drain distance. A pair whose"
                " two nets have no diffusion in the cell (a latch's clock pins CKA/CKB, CKAN/CKBN: they only gate"
                " devices) is judged on gate poly instead: every device gated by the one net lies in the half"
                " opposite to every device gated by the other (halves of the gates, GatPoly over Activ), and the"
                " two nets' GatPoly shapes are at least the minimum apart; the same rule in the generator"
                " (src/cells/pairs.cpp). A cross line (a pass device between the halves: reports/topology.md"
                " section 6) exempts, for the halves only, the diffusion regions that are nothing but its"
                " devices' terminals; distances include them. The all-shapes figure is reported only: a node's wires reach the gates"
                " it drives in the other half.", ""]
    else:
        out += ["not run (`make pairs`)", ""]
    fig = os.path.join(B, "figures.md")
    if os.path.exists(fig):
        body = open(fig).read().split("\n", 1)[1]  # drop its title
        out += ["## Post-layout figures", "", body.strip(), ""]
    else:
        out += ["## Post-layout figures", "", "not run (`make figures`)", ""]
    t3 = os.path.join(B, "table3.md")
    out += ["## Flip-flops: the paper's Table 3", ""]
    out += [open(t3).read().split("\n", 1)[1].strip(), ""] if os.path.exists(t3) else ["not run (`make table3`)", ""]
    path = os.path.abspath(opts.out)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(out))
    os.replace(path + ".tmp", path)
    print(f"wrote {os.path.relpath(path, kit.ROOT)}")


if __name__ == "__main__":
    main()
