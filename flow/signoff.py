#!/usr/bin/env python3
"""Sign-off of the routed tuffslice block with the kit's own decks, and its report.

    signoff.py --result DIR --work DIR [--views DIR] [--gds FILE] [--report FILE]

DIR holds ORFS's results (6_final.gds, 6_final.def, 6_final.cdl, 6_final.odb, 6_final.sdc,
6_final.spef). Steps, each with its verdict on one line:
  cells  flow/check_cells.py placed on 6_final.def: every shipped cell present, nothing
         else, every rail on a row edge of its net (double-height cells), taps per row;
  drc    the kit's run_drc.py, full deck, --no_density, one process (checks/drc.py);
  lvs    the kit's run_lvs.py (deep) of the merged GDS against the routed netlist (ORFS's
         write_cdl, plus the physical-only instances write_cdl leaves out: decap, fill, tap)
         with our cells' M-form CDL (checks/cdl.py library_cdl); the verdict is read from
         the log (run_lvs.py exits 0 on a mismatch);
  sta    OpenSTA in openroad at every corner of tech/corners.tsv with that corner's Liberty
         and ORFS's OpenRCX parasitics (6_final.spef): worst setup and hold slack, total
         power (input activity 0.1 per clock period); the timing is late at a corner whose
         worst setup or hold slack lies below tech/spec.tsv block.slack_ns (late_corners);
then a picture (build/flow/tuff_slice.png) and the report (default build/reports/block.md;
`make reports` copies it into reports/), with the hand-written notes of the committed
reports/block.md below its marker. No wall time goes into the report. --gds signs off another
GDS (a damaged copy: the DRC and LVS only) and --report writes the report elsewhere.
Exit 0 when every check passed (signoff_failed: no DRC violation, LVS match, no cell fault, no
corner late), 1 when one failed, 2 on error.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "checks"))
import cdl  # noqa: E402
import check_cells  # noqa: E402
import drc  # noqa: E402
import kit  # noqa: E402
import lvs  # noqa: E402

DESIGN = "tuff_slice"
ACTIVITY = 0.1
NOTES = "<!-- notes: kept by signoff.py -->"


def run(cmd, log):
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(p.stdout)
    return p


def cell_check(result, views, work):
    out = os.path.join(work, "cells.json")
    p = run([sys.executable, os.path.join(HERE, "check_cells.py"), "placed", os.path.join(result, "6_final.def"),
             "--lef", os.path.join(views, "tuffslice_hv.lef"), "--json", out], os.path.join(work, "cells.log"))
    if p.returncode not in (0, 1) or not os.path.exists(out):
        raise kit.CheckError(f"check_cells.py failed: {p.stdout.strip()}")
    print(p.stdout.strip(), flush=True)
    return json.load(open(out))


def lvs_netlist(result, path):
    """The routed netlist flattened to devices, in M-form: every instance of ORFS's
    write_cdl (6_final.cdl) and every physical-only instance it leaves out (decap, fill,
    tap, from 6_final.def) replaced by its cell's schematic devices (checks/cdl.py), cell
    nets named <instance>__<net>. Flat, because our cells hold no well ties (the hvtap cells
    do): extracted alone, a cell's wells are nets of their own, so a cell-by-cell compare
    cannot match; the kit's deck flattens the layout cells that have no schematic
    counterpart. Returns (instances, devices)."""
    tmp = path + ".lib.cdl"
    lib_text = cdl.library_cdl("x")  # errors before the file is opened
    with open(tmp, "w") as f:
        f.write(lib_text)
    lib = cdl.read_subckts(tmp)
    text = re.sub(r"\n\+", " ", open(os.path.join(result, "6_final.cdl")).read())
    head = re.search(rf"^\.SUBCKT\s+{DESIGN}\s+(.*)$", text, re.M | re.I)
    if not head or not re.search(r"^\.ENDS", text, re.M | re.I):
        raise kit.CheckError(f"6_final.cdl has no subcircuit {DESIGN}")
    insts = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Xx":
            insts.append((t[0][1:], t[-1], t[1:-1]))
    named = {i for i, _, _ in insts}
    _, _, comps = check_cells.read_def(os.path.join(result, "6_final.def"))
    for inst, master, *_ in comps:
        if inst not in named:
            if master not in lib:
                raise kit.CheckError(f"{inst}: master {master} has no schematic")
            ports = lib[master][0]
            if any(q not in ("VDD", "VSS") for q in ports):
                raise kit.CheckError(f"{inst} ({master}) is missing from 6_final.cdl but has signal ports {ports}")
            insts.append((inst, master, ports))
    out = [f"* {DESIGN} flattened to devices by flow/signoff.py from 6_final.cdl, 6_final.def and our schematics",
           f".SUBCKT {DESIGN} {head.group(1)} VDD VSS"]
    ndev = 0
    for inst, master, nets in insts:
        if master not in lib:
            raise kit.CheckError(f"{inst}: master {master} has no schematic")
        ports, devices = lib[master]
        if len(ports) != len(nets):
            raise kit.CheckError(f"{inst} ({master}): {len(nets)} nets for {len(ports)} ports")
        conn = dict(zip(ports, nets))
        for d in devices:
            t = [f"X{d[0][1:]}__{inst}"] + [conn.get(n, f"{inst}__{n}") for n in d[1:5]] + d[5:]
            out.append(cdl.to_m_form(t))
            ndev += 1
    out.append(f".ENDS {DESIGN}\n")
    with open(path + ".tmp", "w") as f:
        f.write("\n".join(out))
    os.replace(path + ".tmp", path)
    return len(insts), ndev


def sta(result, work, views):
    """Worst setup/hold slack (ns) and total power (W) per corner."""
    out = {}
    for c in kit.read_corners():
        lib = os.path.join(views, f"tuffslice_hv_{c['name']}.lib")
        if not os.path.exists(lib):
            raise kit.CheckError(f"Liberty missing: {lib}")
        tcl = os.path.join(work, f"sta_{c['name']}.tcl")
        with open(tcl, "w") as f:
            f.write(f"read_liberty {lib}\nread_db {result}/6_final.odb\nread_sdc {result}/6_final.sdc\n"
                    f"read_spef {result}/6_final.spef\nset_propagated_clock [all_clocks]\n"
                    f"set_power_activity -input -activity {ACTIVITY}\n"
                    "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4\n"
                    "report_checks -path_delay min_max -format full_clock_expanded\nreport_power\n")
        log = os.path.join(work, f"sta_{c['name']}.log")
        p = run(["openroad", "-exit", "-no_init", "-no_splash", tcl], log)
        got = read_sta(p.stdout)
        if p.returncode or got is None:
            raise kit.CheckError(f"openroad STA at {c['name']} gave no slack/power, see {log}")
        out[c["name"]] = got
    return out


def read_sta(text):
    """dict(wns, whs, power) of one corner's STA output: the worst setup slack (report_worst_slack
    -max), the worst hold slack (-min), both ns, and the total power (W, report_power's Total
    row, its last column); None when one is missing."""
    wns = re.search(r"^worst slack max (\S+)", text, re.M)
    whs = re.search(r"^worst slack min (\S+)", text, re.M)
    tot = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not (wns and whs and tot):
        return None
    return dict(wns=float(wns.group(1)), whs=float(whs.group(1)), power=float(tot.group(4)))


def late_corners(timing):
    """The corners, in their order, whose worst setup slack (wns) or worst hold slack (whs) lies
    below tech/spec.tsv block.slack_ns (timing: {corner: dict(wns, whs, ...)}, ns)."""
    least = kit.spec("block.slack_ns")
    return [c for c, v in timing.items() if v["wns"] < least or v["whs"] < least]


def signoff_failed(ndrc, lvs_ok, faults=(), late=()):
    """The block's verdict: failed when the DRC found a violation, the LVS did not match, the
    cell check found a fault or a corner's timing is late (late_corners)."""
    return bool(ndrc) or not lvs_ok or bool(faults) or bool(late)


def metrics(work):
    """Core area of the instances and utilisation, from ORFS's final report log."""
    log = os.path.join(work, "logs", "ihp-sg13g2", DESIGN, "base", "6_report.log")
    text = open(log).read() if os.path.exists(log) else ""
    m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text)
    if not m:
        raise kit.CheckError(f"no 'Design area' line in {log}")
    return float(m.group(1)), float(m.group(2))


def areas(result, views, count):
    """Cell area per kind (logic = every kind but decap, tap, fill) and the core area."""
    from lef_pins import read_lef
    lef = read_lef(os.path.join(views, "tuffslice_hv.lef"))
    kind = {e["name"]: e["kind"] for e in kit.read_cell_list()}
    out = dict(logic=0.0, decap=0.0, tap=0.0, fill=0.0)
    for m, n in count.items():
        w, h = lef[m]["size"]
        k = kind.get(m, "logic")
        out[k if k in out else "logic"] += n * w * h
    units, rows, _ = check_cells.read_def(os.path.join(result, "6_final.def"))
    h = check_cells.lef_site_height(os.path.join(views, "tuffslice_hv.lef"))
    core = sum(n * step / units * h for _, _, _, _, n, step in rows)
    return out, core


def die_size(result):
    text = open(os.path.join(result, "6_final.def")).read()
    u = int(re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text).group(1))
    d = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, re.M)
    x0, y0, x1, y1 = (int(v) / u for v in d.groups())
    return x1 - x0, y1 - y0


def picture(gds, png):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds, True)
    lv.load_layer_props(kit.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(png + ".tmp.png", 1600, 1600)
    os.replace(png + ".tmp.png", png)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--result", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--views", default=os.path.join(kit.ROOT, "lib"))
    ap.add_argument("--gds", help="sign off this GDS instead of the result's 6_final.gds (DRC and LVS only)")
    ap.add_argument("--only", choices=("drc", "lvs"), help="with --gds: run this check alone")
    ap.add_argument("--report", default=os.path.join(kit.ROOT, "build", "reports", "block.md"))
    ap.add_argument("--notes-from", default=os.path.join(kit.ROOT, "reports", "block.md"),
                    help="the report whose hand-written notes (below the marker) are kept")
    a = ap.parse_args()
    t0 = time.time()
    own = a.gds is None
    gds = a.gds or os.path.join(a.result, "6_final.gds")
    tag = "" if own else "_" + os.path.splitext(os.path.basename(gds))[0]
    try:
        for f in ("6_final.def", "6_final.cdl", "6_final.odb", "6_final.sdc", "6_final.spef"):
            if not os.path.exists(os.path.join(a.result, f)):
                raise kit.CheckError(f"flow result missing: {a.result}/{f} (run make block)")
        if a.only and own:
            raise kit.CheckError("--only goes with --gds")
        cells = cell_check(a.result, a.views, a.work) if own else None
        ok = True
        t = time.time()
        ndrc = {} if a.only == "lvs" else drc.run_drc(gds, os.path.join(a.work, "signoff_drc" + tag), DESIGN)
        t_drc = time.time() - t
        drc_line = "clean" if not ndrc else f"{sum(ndrc.values())} violations: " + ", ".join(f"{k} {n}" for k, n in sorted(ndrc.items()))
        if a.only != "lvs":
            print(f"block drc: {drc_line} ({t_drc:.0f} s)", flush=True)
        net = os.path.join(a.work, "signoff_lvs.cdl")
        n_inst, n_dev = lvs_netlist(a.result, net)
        if a.only != "drc":
            t = time.time()
            ok, text = lvs.run_lvs(DESIGN, gds, None, os.path.join(a.work, "signoff_lvs" + tag), topcell=DESIGN, netlist=net, mode="deep")
            t_lvs = time.time() - t
            verdict = re.search(r"Comparison mode: [^|]*", text)
            print(f"block lvs: {'match' if ok else 'MISMATCH'} ({verdict.group(0).strip() if verdict else 'no verdict in the log'}; {t_lvs:.0f} s)", flush=True)
        if not own:
            bad = signoff_failed(ndrc, ok)
            print(f"block sign-off of {gds}: {'FAILED' if bad else 'passed'}")
            sys.exit(1 if bad else 0)
        timing = sta(a.result, a.work, a.views)
        for c, v in timing.items():
            print(f"block sta {c}: worst setup slack {v['wns']:.3f} ns, worst hold slack {v['whs']:.3f} ns, "
                  f"power {v['power'] * 1e3:.4f} mW", flush=True)
        area, util = metrics(a.work)
        cell_area, core = areas(a.result, a.views, cells["count"])
        w, h = die_size(a.result)
        png = os.path.join(a.work, "tuff_slice.png")
        picture(gds, png)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    t_sign = time.time() - t0
    period = re.search(r"set clk_period\s+(\S+)", open(os.path.join(HERE, "block", "tuff_slice.sdc")).read())
    bad_timing = late_corners(timing)
    count = cells["count"]
    lines = [
        "# tuffslice test block", "",
        "The summary and table are written by `make block` (flow/signoff.py) from the run they report; "
        "the notes below the marker are hand-written and kept.", "",
        "`flow/block/tuff_slice.v` (the configuration-register slice of a 3.3 V pad: four scan-chained "
        "hvdff_tg bits on the dual clock buffer, pad controls, tie cells, a three-state readback bus, "
        "a C-element vote, decaps) through OpenROAD-flow-scripts on a run-time copy of the kit's "
        "ihp-sg13g2 platform with our LEF, Liberty and GDS only (flow/platform/overrides.mk: our "
        "6.30 um rows, hvtap every row, hvfill fill, a 3.3 V grid on our Metal1 rails).", "",
        "| figure | value | command |", "|---|---|---|",
        f"| views read | `{os.path.relpath(os.path.abspath(a.views), kit.ROOT)}/` (tuffslice_hv.lef, tuffslice_hv_<corner>.lib) | `make block TUFF_VIEWS=...` (default lib/) |",
        f"| die | {w:.2f} x {h:.2f} um | `DIEAREA` of `6_final.def` |",
        f"| instances | {sum(count.values())} ({len(count)} masters) | `flow/check_cells.py placed 6_final.def` |",
        f"| cell check (every shipped cell, rails on rows, taps) | {'ok' if not cells['faults'] else str(len(cells['faults'])) + ' faults'} | same |",
        f"| cell area: logic / decap / tap / fill | {cell_area['logic']:.0f} / {cell_area['decap']:.0f} / {cell_area['tap']:.0f} / {cell_area['fill']:.0f} um2 "
        f"| LEF SIZE x count of `6_final.def`, kinds from cells/cells.list |",
        f"| utilisation (all but fill, of {core:.0f} um2 core) | {100 * (sum(cell_area.values()) - cell_area['fill']) / core:.1f} % "
        f"| same; ORFS `report_design_area` (no decap, no fill): {area:.0f} um2, {util:.0f} % |",
        f"| DRC (kit run_drc.py, full deck, --no_density) | {drc_line} | `checks/drc.py 6_final.gds` |",
        f"| LVS (kit run_lvs.py, deep) | {'match' if ok else 'MISMATCH'} | against `6_final.cdl` + `6_final.def` flattened with our schematics ({n_inst} instances, {n_dev} devices) |"]
    for c, v in timing.items():
        lines.append(f"| {c}: worst setup / hold slack | {v['wns']:.3f} / {v['whs']:.3f} ns (clock {period.group(1) if period else '?'} ns) "
                     f"| openroad STA, `tuffslice_hv_{c}.lib`, `6_final.spef`; `build/flow/sta_{c}.log` |")
    for c, v in timing.items():
        lines.append(f"| {c}: total power | {v['power'] * 1e6:.1f} uW | `report_power`, input activity {ACTIVITY} |")
    lines += ["", "Instances per cell: " + ", ".join(f"{k} {v}" for k, v in sorted(count.items())) + ".", "",
              "Picture: `build/flow/tuff_slice.png` (not committed).", ""]
    # The hand-written notes below the marker are kept.
    notes = ""
    if os.path.exists(a.notes_from):
        old = open(a.notes_from).read()
        if NOTES in old:
            notes = old[old.index(NOTES):]
    os.makedirs(os.path.dirname(os.path.abspath(a.report)), exist_ok=True)
    with open(a.report + ".tmp", "w") as f:
        f.write("\n".join(lines) + ("\n" + notes if notes else ""))
    os.replace(a.report + ".tmp", a.report)
    bad = signoff_failed(ndrc, ok, cells["faults"], bad_timing)
    print(f"block: {'FAILED' if bad else 'passed'}: cells {'ok' if not cells['faults'] else 'FAULTS'}, DRC {drc_line}, "
          f"LVS {'match' if ok else 'MISMATCH'}, timing {'met' if not bad_timing else 'VIOLATED at ' + ', '.join(bad_timing)} "
          f"({t_sign:.0f} s); {os.path.relpath(a.report, kit.ROOT)}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
