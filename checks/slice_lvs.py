#!/usr/bin/env python3
"""The kit's KLayout LVS of a slice: the slice GDS (top cell SLICE) against the slice's
hand-written structural netlist with our cells' hand-written schematics.

    slice_lvs.py SLICE [--gds FILE] [--netlist FILE] [--run-dir DIR] [--self-test]

The reference: the slice's .subckt as written (slices/<folder>/<folder>.spice, or --netlist,
a damaged copy) with every instance replaced by the M-form devices of its cell's schematic
(checks/slices.py flat_cdl; cell nets named <instance>__<net>). The kit's run_lvs.py runs in
deep mode on build/slice/SLICE.gds (default). Why device level and deep:
  - our cells carry no well ties (the hvtap cells do), so a cell compared on its own has
    its wells as nets of their own and cannot match its schematic: a hierarchical CDL in
    deep mode fails on every cell. With a device-level reference the deck's align step
    flattens every layout cell (none has a schematic counterpart), as for the OpenROAD
    block (flow/signoff.py);
  - in flat mode the cells' own pin labels are flattened onto the slice's nets: the net
    of port SI also carries hvdff_rh2's label D, the deck names it "D,SI", and its strict
    port check (flag_missing_ports) reports "Port mismatch 'D,SI' vs. 'SI'". Deep mode keeps
    the cells' labels inside the cells, and the top-level labels (ports and the internal
    nets CKA CKAN CKB CKBN M1) name the slice's nets.
The verdict is read from the log ("Comparison mode: PASS (netlists match)"; run_lvs.py exits
0 on a mismatch); on a mismatch the lvsdb's errors and unmatched nets/devices are summarised.
The check matches only when the kit's LVS passes AND the slice's subckt line lists its ports
in its interface order (its Verilog model's ports, then VDD VSS): the kit's LVS pairs the top
circuit's pins by name, so it cannot see two ports exchanged on that line, which would wire
the slice wrongly wherever it is instantiated by position.
--self-test then runs the same check against two damaged copies of the netlist, Q0 and M1
exchanged on every instance line, and Q0 and Q1 exchanged on the subckt line, and requires a
mismatch on each. Run folder: build/slice/SLICE/lvs.
Exit 0 match, 1 mismatch (or self-test not caught), 2 error.
"""
import argparse
import glob
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lvs  # noqa: E402
import slices  # noqa: E402

SWAP = ("Q0", "M1")
PORT_SWAP = ("Q0", "Q1")


def why(run_dir, limit=4):
    """A short account of a mismatch from the kit's lvsdb: its error entries, then the count
    of unmatched nets, devices and pins per circuit."""
    import klayout.db as db
    dbs = glob.glob(os.path.join(run_dir, "*.lvsdb"))
    if not dbs:
        return "no lvsdb written"
    l = db.LayoutVsSchematic()
    l.read(dbs[0])
    # the deck's error entries (e.g. flag_missing_ports' "Port mismatch"), as stored in the lvsdb
    text = re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", open(dbs[0]).read())
    x = l.xref()
    Match = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    for cp in x.each_circuit_pair():
        nets = [p for p in x.each_net_pair(cp) if p.status() not in Match]
        devs = [p for p in x.each_device_pair(cp) if p.status() not in Match]
        pins = [p for p in x.each_pin_pair(cp) if p.status() not in Match]
        if nets or devs or pins:
            ex = [f"{p.first().expanded_name() if p.first() else '-'}/{p.second().expanded_name() if p.second() else '-'}"
                  for p in nets[:limit]]
            text.append(f"{len(nets)} nets, {len(devs)} devices, {len(pins)} pins unmatched"
                        f"{' (layout/schematic: ' + ', '.join(ex) + ')' if ex else ''}")
    return "; ".join(dict.fromkeys(t.replace("\\'", "'") for t in text)) or "see the log"


def run(name, gds, netlist, run_dir):
    """(matched, reason, seconds): write the device-level reference, run the kit's LVS; it
    matches when the kit's LVS passes and the subckt line is in the interface order."""
    os.makedirs(run_dir, exist_ok=True)
    note = slices.order_note(name, slices.read_structure(name, netlist)[0])
    ref = os.path.join(run_dir, name + ".cdl")
    with open(ref + ".tmp", "w") as f:
        f.write(slices.flat_cdl(name, netlist))
    os.replace(ref + ".tmp", ref)
    t0 = time.time()
    kit_run = os.path.join(run_dir, "run")
    ok, _ = lvs.run_lvs(name, gds, None, kit_run, topcell=name, netlist=ref, mode="deep")
    reasons = ([] if ok else [why(kit_run)]) + ([note + " (the kit's LVS " + ("matched" if ok else "did not") + ")"]
                                                if note else [])
    return ok and not note, "; ".join(reasons), time.time() - t0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("slice")
    ap.add_argument("--gds")
    ap.add_argument("--netlist")
    ap.add_argument("--run-dir")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args()
    try:
        slices.slice_entry(a.slice)
        gds = os.path.abspath(a.gds or slices.gds(a.slice))
        if not os.path.exists(gds):
            raise kit.CheckError(f"layout missing: {gds} (run make slice first)")
        if a.netlist and not os.path.exists(a.netlist):
            raise kit.CheckError(f"netlist missing: {a.netlist}")
        run_dir = os.path.abspath(a.run_dir or slices.run_dir(a.slice, "lvs"))
        ndev = len(slices.flat_devices(a.slice, a.netlist)[1])
        ok, reason, secs = run(a.slice, gds, a.netlist, run_dir)
        print(f"lvs {a.slice}: {'match' if ok else 'MISMATCH: ' + reason} ({ndev} devices, deep, {secs:.0f} s)",
              flush=True)
        caught = True
        if a.self_test:
            for tag, damage, pair, where in (("damaged", slices.swap_nets, SWAP, "on every instance line"),
                                             ("ports", slices.swap_ports, PORT_SWAP, "on the subckt line")):
                what = f"{pair[0]} and {pair[1]} exchanged {where}"
                bad = damage(a.slice, *pair, os.path.join(run_dir, tag, a.slice + ".spice"), a.netlist)
                hit, reason2, _ = run(a.slice, gds, bad, os.path.join(run_dir, tag))
                caught &= not hit
                print(f"lvs {a.slice} self-test: netlist with {what} "
                      f"{'caught: ' + reason2 if not hit else 'MISSED: it matched'}", flush=True)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    verdict = "match" if ok else "MISMATCH"
    if a.self_test:
        verdict += f", self-test {'caught both damaged netlists' if caught else 'MISSED a damaged netlist'}"
    print(f"lvs {a.slice}: {verdict} ({os.path.relpath(run_dir, kit.ROOT)})")
    sys.exit(0 if ok and caught else 1)


if __name__ == "__main__":
    main()
