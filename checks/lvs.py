#!/usr/bin/env python3
"""Run the kit's KLayout LVS on a cell in its context and read the verdict.

    lvs.py CELL [--gds FILE] [--schematic FILE] [--run-dir DIR]

The kit's run_lvs.py exits 0 even on a mismatch, so its verdict is read from its log:
only "Comparison mode: PASS (netlists match)" passes. The reference connects the cell by
position in its interface order (checks/cdl.py context_cdl: its Verilog model's ports, then
VDD VSS); the check matches only when the kit's LVS passes AND the schematic's subckt line
lists its ports in that order (a device-less cell, or two ports the devices cannot tell apart,
would let the kit's LVS pass on a line in another order). Exit 0 match, 1 mismatch, 2 error.
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdl  # noqa: E402
import kit  # noqa: E402

PASS = "Comparison mode: PASS (netlists match)"


def run_lvs(cell, gds, schematic, run_dir, topcell=None, netlist=None, mode="flat"):
    """Returns (matched, log_text). `netlist` replaces the cell's context CDL (a routed
    block's netlist); `mode` is the deck's run mode (deep for large layouts)."""
    if not os.path.exists(gds):
        raise kit.CheckError(f"layout missing: {gds} (run make first)")
    text = cdl.context_cdl(cell, schematic) if netlist is None else None  # errors before anything is written
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    net = netlist
    if net is None:
        net = os.path.join(run_dir, cell + ".cdl")
        with open(net + ".tmp", "w") as f:
            f.write(text)
        os.replace(net + ".tmp", net)
    deck = kit.kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [kit.python_eda(), deck, f"--layout={gds}", f"--netlist={net}", f"--run_dir={run_dir}",
           f"--topcell={topcell or cell + '_ctx'}", f"--run_mode={mode}"]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    logs = sorted(glob.glob(os.path.join(run_dir, "lvs_run_*.log")))
    text = open(logs[-1]).read() if logs else p.stdout
    return PASS in text, text


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--schematic")
    ap.add_argument("--run-dir")
    a = ap.parse_args()
    try:
        kit.cell_entry(a.cell)
        gds = a.gds or os.path.join(kit.ROOT, "build", "drc", a.cell + ".gds")
        run_dir = a.run_dir or os.path.join(kit.ROOT, "build", "lvs", a.cell)
        sch = a.schematic or kit.family_file(kit.cell_entry(a.cell), ".spice")
        note = cdl.order_note(a.cell, cdl.read_subckts(sch)[a.cell][0])
        matched, text = run_lvs(a.cell, gds, a.schematic, run_dir)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    ok = matched and not note
    print(f"lvs {a.cell}: {'match' if ok else 'MISMATCH'} (kit LVS: {'match' if matched else 'mismatch'}; "
          f"{note or 'port order as the Verilog model'}; {run_dir})")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
