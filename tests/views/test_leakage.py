#!/usr/bin/env python3
"""The leakage benches of bench/char/sim.py: the DC netlist of an extraction and the way a
figure is stated.

    test_leakage.py

- dc_netlist on tests/cases/views/dcnet.spice (an extraction-style netlist written for this
  test: nets split by wire resistors into N, N.t<k>, N.n<k>, wire capacitors): the nets
  merged under their own names, no R or C left, the devices kept with every parameter;
  the same deck from a copy whose lines are shuffled and whose resistor pieces are
  renumbered (what a second Magic run does); an error, and no deck, for a malformed
  resistor line, an element it does not know, and a net in two pieces.
- leak_figure: stated to 0.001 pW, below that 0, negative beyond it an error.
- On the real extractions of hvdecap_16 and hvbuf_x2 (build/pex, made by make pex): the
  leakage operating points give the same figures from the extraction and from two
  shuffled, renumbered copies of it (on the R-C netlist such copies moved hvdecap_16's by
  0.4 pW in a CI run, far past the 0.001 pW floor of checks/libchar.py, tech/spec.tsv
  lib.floor_pw).
Exit 0 all as stated, 1 otherwise; the last line is the verdict.
"""
import os
import random
import re
import shutil
import sys
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench", "char"))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import sim  # noqa: E402
from common import Tally  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "views", "dcnet.spice")
WORK = os.path.join(ROOT, "build", "check", "leakage")
CELL = "hvinv_x1"     # a listed cell: the netlists below stand in for its extraction


def scramble(text, seed):
    """The lines of the subcircuit body shuffled and the resistor pieces (.t<k>/.n<k>)
    renumbered, as a re-extraction may give them."""
    rnd = random.Random(seed)
    lines = text.splitlines()
    head = [l for l in lines if not l[:1].upper() in "XRC"]
    body = [l for l in lines if l[:1].upper() in "XRC"]
    rnd.shuffle(body)
    pieces = sorted(set(re.findall(r"\b\w+\.[tn]\d+\b", text)))
    rnd.shuffle(pieces)
    ren = {n: f"{n.split('.')[0]}.{n.split('.')[1][0]}{900 + k}" for k, n in enumerate(pieces)}
    body = [re.sub(r"\b\w+\.[tn]\d+\b", lambda m: ren[m.group(0)], l) for l in body]
    ends = [l for l in head if l.lower().startswith(".ends")]
    return "\n".join([l for l in head if l not in ends] + body + ends) + "\n"


def dc_of(text, tag):
    """sim.dc_netlist on `text` standing in for CELL's extraction: (deck text or None, error)."""
    d = os.path.join(WORK, tag)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, CELL + ".spice"), "w") as f:
        f.write(text)
    sim.NETDIR, sim.DC_DIR = d, os.path.join(d, "dc")
    shutil.rmtree(sim.DC_DIR, ignore_errors=True)
    try:
        path = sim.dc_netlist(CELL)[0]
    except sim.kit.CheckError as e:
        left = os.listdir(sim.DC_DIR) if os.path.isdir(sim.DC_DIR) else []
        return None, str(e) + (f" (left behind: {left})" if left else "")
    with open(path) as f:
        return "".join(l for l in f if not l.startswith("*")), None


def main():
    t = Tally()
    shutil.rmtree(WORK, ignore_errors=True)
    case = open(CASE).read()
    deck, err = dc_of(case, "case")
    t.note(deck is not None, f"dc_netlist of the case{': ' + err if err else ''}")
    if deck:
        lines = deck.splitlines()
        t.note(not any(l[:1].upper() in "RC" for l in lines), "no R or C left")
        t.note(not re.search(r"\.[tn]\d", deck), "every resistor piece named after its net")
        devs = [l for l in lines if l.startswith("X")]
        want = sorted(l.split(None, 1)[1] for l in case.splitlines() if l.startswith("X"))
        got = sorted(re.sub(r"\b(\w+)\.[tn]\d+\b", r"\1", l.split(None, 1)[1]) for l in devs)
        want = sorted(re.sub(r"\b(\w+)\.[tn]\d+\b", r"\1", w) for w in want)
        t.note(got == want, f"the {len(want)} devices kept with all their parameters")
        t.note(lines[0].split()[2:] == ["A", "Y", "VDD", "VSS"], "ports in the extraction's order")
        same = [dc_of(scramble(case, s), f"scr{s}")[0] == deck for s in range(1, 6)]
        t.note(all(same), f"five shuffled, renumbered copies give the same deck ({sum(same)}/5)")
    for tag, bad, what in (
            ("badr", re.sub(r"^(R1 \S+ \S+ \S+)$", r"\1 tc=0.001", case, count=1, flags=re.M), "resistor line"),
            ("badel", case.replace(".ends", "L1 Y VSS 1n\n.ends"), "element"),
            ("split", re.sub(r"^R\d+ Y\.t0 Y .*\n", "", case, flags=re.M), "net in two pieces")):
        d, err = dc_of(bad, tag)
        t.note(d is None and err is not None and "left behind" not in err,
               f"error, nothing written, on a malformed {what}: {err}")
    for watts, want in ((1.23456e-12, 1.235), (4e-16, 0.0), (-4e-16, 0.0), (7.5e-5, 7.5e7)):
        got = sim.leak_figure(watts, "test")
        t.note(got == want and str(got)[0] != "-", f"leak_figure({watts:g} W) = {got!r} pW (want {want!r})")
    try:
        sim.leak_figure(-2e-15, "test")
        t.note(False, "leak_figure(-2e-15 W) must be an error")
    except sim.SimError as e:
        t.note(True, f"leak_figure(-2e-15 W) is an error: {e}")

    for cell, ins in (("hvdecap_16", []), ("hvbuf_x2", ["A"])):
        pex = os.path.join(sim.PEX, cell + ".spice")
        if not os.path.exists(pex):
            t.note(False, f"{pex} missing (make pex)")
            continue
        states = [{p: v for p in ins} for v in (0, 1)] if ins else [{}]
        figs = []
        for k, text in enumerate([open(pex).read(), scramble(open(pex).read(), 7), scramble(open(pex).read(), 8)]):
            d = os.path.join(WORK, f"{cell}{k}")
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, cell + ".spice"), "w") as f:
                f.write(text)
            sim.NETDIR, sim.DC_DIR = d, os.path.join(d, "dc")
            work = sim.spice.prepare_dir(os.path.join(d, "run"))
            figs.append(sim.leakage_op(cell, "tt", types.SimpleNamespace(ins=ins), states, work, "leak"))
        t.note(all(f == figs[0] for f in figs),
               f"{cell} tt leakage (pW, per state) from the extraction and two scrambled copies: {figs}")
    t.finish("leakage", "checks of the DC netlist and the leakage figures")


if __name__ == "__main__":
    main()
