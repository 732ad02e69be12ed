#!/usr/bin/env python3
"""Switching threshold of hvinv_x1 (schematic) at every corner, and of a plain hv inverter
pair over a range of Wp/Wn: the measurement behind the row's P/N ratio (reports/row.md).

    python3 bench/vm.py
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import kit  # noqa: E402


def main():
    d = spice.workdir("vm")
    inv = kit.family_file(kit.cell_entry("hvinv_x1"), ".spice")
    print("corner  VDD   VM(hvinv_x1)  VM/VDD")
    for c in kit.read_corners():
        deck = os.path.join(d, f"vm_{c['name']}.sp")
        with open(deck, "w") as f:
            f.write(f"* switching threshold, corner {c['name']}\n{spice.corner_lib(c)}.include {inv}\n"
                    f"Vdd VDD 0 {c['vdd']}\nVin A 0 0\nX1 A Y VDD 0 hvinv_x1\n"
                    f".control\ndc Vin 0 {c['vdd']} 0.001\nmeas dc vm when v(y)=v(a)\n.endc\n.end\n")
        _, m = spice.run(deck)
        print(f"{c['name']:6s}  {c['vdd']:.2f}  {m['vm']:.3f} V       {m['vm'] / c['vdd']:.3f}")
    c = kit.read_corners()[0]
    deck = os.path.join(d, "ratio.sp")
    ratios = [2.0, 2.5, 3.0, 3.5, 4.0]
    with open(deck, "w") as f:
        f.write(f"* VM against Wp/Wn (Wn = 1 um, L = 0.45 um), corner {c['name']}\n{spice.corner_lib(c)}"
                f".param wp=1u\nVdd VDD 0 {c['vdd']}\nVin A 0 0\n"
                "XN Y A 0 0 sg13_hv_nmos w=1u l=0.45u\nXP Y A VDD VDD sg13_hv_pmos w={wp} l=0.45u\n.control\n")
        for i, r in enumerate(ratios):
            f.write(f"alterparam wp={r}u\nreset\ndc Vin 0 {c['vdd']} 0.001\nmeas dc vm{i} when v(y)=v(a)\n")
        f.write(".endc\n.end\n")
    _, m = spice.run(deck)
    print(f"\nWp/Wn  VM at {c['name']}")
    for i, r in enumerate(ratios):
        print(f"{r:4.1f}   {m[f'vm{i}']:.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
