#!/usr/bin/env python3
"""The paper's Table 3 for our flip-flops: area, delay, power at 10 % activity and ADP,
normalised to hvdff_tg, beside the paper's 65 nm ratios and the kit's sg13g2_dfrbp_1 in
absolute units. Written to build/table3.md (checks/report.py puts it into reports/cells.md).

    table3.py [--corner tt] [--freq-mhz 50] [--out build/table3.md]

area   the cell's layout area (build/gds/cells.tsv: width x height of the placement boundary;
       the internal clock chains of hvdff_rh1/rh2 are inside that area and counted, as are
       hvdff_tg's own two clock inverters)
delay  CLK -> Q, 50 % to 50 %, mean of the Q rise and Q fall delays, D settled 2 ns before
       the edge (the paper's "minimum" delay), 100 ps 10-90 % input edges, 10 fF on Q, on
       the extracted netlist build/pex/<cell>.spice
power  average VDD x I(VDD) over 20 clock cycles at the stated frequency in which D changes
       twice (once every 10 clock edges: 10 % activity), 10 fF on Q, same netlist
ADP    area x delay x power
kit    sg13g2_dfrbp_1 simulated the same way from the kit's own schematic netlist
       (libs.ref/sg13g2_stdcell/spice, cornerMOSlv.lib, 1.2 V, RESET_B held high): its
       figures are schematic level, ours post-layout.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import func  # noqa: E402
import spice  # noqa: E402
from spice import kit  # noqa: E402

PAPER = {"hvdff_tg": (1.0, 1.0, 1.0, 1.0), "hvdff_rh1": (2.000, 1.639, 1.628, 5.334),
         "hvdff_rh2": (2.053, 1.736, 1.701, 6.063)}  # Improved SEILA, section 4.2, Table 3 (TGFF, proposals 1, 2)
FFS = ("hvdff_tg", "hvdff_rh1", "hvdff_rh2")
EDGE = 100e-12
LOAD = 10e-15
CYCLES = 20


def pwl(times_values, vdd):
    pts = []
    for t, v in times_values:
        pts.append(f"{t:.4g} {v * vdd:.4g}")
    return "PWL(" + " ".join(pts) + ")"


def deck(netlist_line, lib_line, include, vdd, period, temp_line):
    """Clock CYCLES periods; D toggles before clock edges 5 and 15 (10 % activity). The Q
    rise is measured at edge 5, the Q fall at edge 15."""
    half = period / 2
    clk = [(0, 0)]
    for k in range(CYCLES):
        t0 = (k + 0.5) * period
        clk += [(t0, 0), (t0 + EDGE / 0.8, 1), (t0 + half, 1), (t0 + half + EDGE / 0.8, 0)]
    d = [(0, 0), (4.5 * period - 2e-9, 0), (4.5 * period - 2e-9 + EDGE / 0.8, 1),
         (14.5 * period - 2e-9, 1), (14.5 * period - 2e-9 + EDGE / 0.8, 0)]
    e5 = 4.5 * period + EDGE / 1.6
    e15 = 14.5 * period + EDGE / 1.6
    tstop = CYCLES * period
    return f"""* Table 3 bench
{lib_line}{temp_line}.include {include}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 {pwl(clk, vdd)}
Vd D 0 {pwl(d, vdd)}
{netlist_line}
Cq Q 0 {LOAD}
.options method=gear
.tran 5p {tstop} 0 50p
.control
run
meas tran tr when v(Q)={vdd / 2} rise=1 from={e5 - 1e-9}
meas tran tf when v(Q)={vdd / 2} fall=1 from={e15 - 1e-9}
meas tran iavg avg i(Vdd) from=0 to={tstop}
print {e5} {e15}
.endc
.end
"""


def ours(cell, corner, period):
    netlist, subckt = func.default_netlist(cell)
    ports = func.subckt_ports(netlist, subckt)
    pins = {"D": "D", "CLK": "CLK", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    line = f"X1 {' '.join(pins[p] for p in ports)} {subckt}"
    work = spice.workdir("table3", cell, corner["name"])
    path = os.path.join(work, "t3.sp")
    with open(path, "w") as f:
        f.write(deck(line, spice.corner_lib(corner), netlist, corner["vdd"], period, ""))
    out, m = spice.run(path)
    return result(m, period, corner["vdd"])


def kit_dff(period):
    """sg13g2_dfrbp_1 from the kit's schematic netlist at its typical 1.2 V, 25 C."""
    netlist = kit.kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    work = spice.workdir("table3", "sg13g2_dfrbp_1")
    path = os.path.join(work, "t3.sp")
    line = "X1 Q QN CLK D VDD VDD VSS sg13g2_dfrbp_1\nCqn QN 0 1f"
    with open(path, "w") as f:
        f.write(deck(line, ".lib cornerMOSlv.lib mos_tt\n", netlist, 1.2, period, ".temp 25\n"))
    out, m = spice.run(path)
    return result(m, period, 1.2)


def result(m, period, vdd):
    e5 = 4.5 * period + EDGE / 1.6
    e15 = 14.5 * period + EDGE / 1.6
    if "tr" not in m or "tf" not in m or "iavg" not in m:
        raise kit.CheckError("Table 3 bench: Q did not switch as the model says")
    delay = ((m["tr"] - e5) + (m["tf"] - e15)) / 2
    power = -m["iavg"] * vdd
    return delay, power


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--freq-mhz", type=float, default=50.0)
    ap.add_argument("--out", default=os.path.join(kit.ROOT, "build", "table3.md"))
    a = ap.parse_args()
    period = 1e-6 / a.freq_mhz
    try:
        corner = next((c for c in kit.read_corners() if c["name"] == a.corner), None)
        if corner is None:
            raise kit.CheckError(f"no corner {a.corner} in tech/corners.tsv")
        sizes = {}
        for l in open(os.path.join(kit.ROOT, "build", "gds", "cells.tsv")):
            if not l.startswith("#"):
                t = l.split("\t")
                sizes[t[0]] = float(t[4])
        have = [c for c in FFS if c in sizes]
        if "hvdff_tg" not in have:
            raise kit.CheckError("hvdff_tg (the normaliser) is not built")
        rows = {}
        for c in have:
            d, p = ours(c, corner, period)
            rows[c] = (sizes[c], d, p)
            print(f"table3 {c}: area {sizes[c]:.2f} um2, delay {d * 1e12:.1f} ps, power {p * 1e6:.2f} uW", flush=True)
        kd, kp = kit_dff(period)
        sys.path.insert(0, os.path.join(kit.ROOT, "checks"))
        import lef_pins
        kw, kh = lef_pins.read_lef(kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))["sg13g2_dfrbp_1"]["size"]
        karea = kw * kh
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    ref = rows["hvdff_tg"]
    adp_ref = ref[0] * ref[1] * ref[2]
    lines = ["# Table 3: flip-flop area, delay, power, ADP", "",
             f"Written by `python3 bench/table3.py --corner {a.corner} --freq-mhz {a.freq_mhz:g}`; do not edit. "
             f"Corner {a.corner} ({corner['section']}, {corner['vdd']} V, {corner['temp']:g} C), clock {a.freq_mhz:g} MHz, "
             "10 % activity (D changes once every 10 clock edges), 100 ps edges, 10 fF on Q, extracted netlists.", "",
             "| cell | area (um2) | delay (ps) | power (uW) | ADP | area / delay / power / ADP vs hvdff_tg | paper (65 nm) |",
             "|---|---|---|---|---|---|---|"]
    for c, (ar, d, p) in rows.items():
        adp = ar * d * p
        pr = PAPER[c]
        lines.append(f"| {c} | {ar:.2f} | {d * 1e12:.1f} | {p * 1e6:.2f} | {adp * 1e18:.3g} | "
                     f"{ar / ref[0]:.3f} / {d / ref[1]:.3f} / {p / ref[2]:.3f} / {adp / adp_ref:.3f} | "
                     f"{pr[0]:.3f} / {pr[1]:.3f} / {pr[2]:.3f} / {pr[3]:.3f} |")
    lines += [f"| sg13g2_dfrbp_1 (kit, 1.2 V, schematic) | {karea:.2f} | {kd * 1e12:.1f} | {kp * 1e6:.2f} | "
              f"{karea * kd * kp * 1e18:.3g} | - | - |", "",
              f"ADP in um2 x ps x uW. The kit cell's area is its SIZE in the kit's LEF ({kw} x {kh} um); it has a reset and a QN "
              "output, ours do not. Counting: hvdff_rh1/rh2 hold their two internal clock buffer chains inside the "
              "cell area; hvdff_tg holds its two clock inverters; no external clock buffering is counted for any cell.",
              ""]
    missing = [c for c in FFS if c not in rows]
    if missing:
        lines.append(f"Not built yet: {', '.join(missing)}.")
    with open(a.out + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(a.out + ".tmp", a.out)
    print(f"wrote {os.path.relpath(a.out, kit.ROOT)}")


if __name__ == "__main__":
    main()
