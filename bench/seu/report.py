#!/usr/bin/env python3
"""reports/seu.md and one sweep plot per cell (build/seu/plots/<cell>.png) from the results
of bench/seu/seu.py (default: build/seu/full/results.json, the full matrix of `make seu`).

    report.py [--results FILE] [--out reports/seu.md] [--plots DIR] [--check-results FILE]
    report.py --tables [--compact] RESULTS.json ...   (stdout: the tables of these runs only,
              for reports/topology.md; nothing written)

Everything in the report is read from the results file (and, for the run record of the make
check subset, from --check-results when it exists); the paper's 65 nm figures stand beside
ours for comparison only.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check  # noqa: E402
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
import pulses  # noqa: E402
from common import kit  # noqa: E402

STATE_COLS = (("d0c1", "(0, 1)"), ("d1c1", "(1, 1)"), ("d1c0", "(1, 0)"), ("d0c0", "(0, 0)"))
# the paper's 65 nm figures (fC; '40↑' = no upset up to its 40 fC ceiling), for comparison only
PAPER_LATCH = {  # Tables 1 (NMOS) and 2 (PMOS): DATA = 0, DATA = 1
    "N": [("SEILA (paper, 65 nm, 1.2 V)", "6.5", "40↑"), ("improved (paper)", "40↑", "40↑")],
    "P": [("SEILA (paper, 65 nm, 1.2 V)", "40↑", "6.4"), ("improved (paper)", "40↑", "40↑")],
}
PAPER_FF = {  # Tables 4 (NMOS) and 5 (PMOS): (DATA, CLK) = (0,1), (1,1), (1,0), (0,0)
    "N": [("TGFF (paper, 65 nm, 1.2 V)", "3.7", "11", "3.0", "11"),
          ("proposed 1 (paper)", "40↑", "40↑", "17.2", "17.5"),
          ("proposed 2 (paper)", "40↑", "40↑", "14.8", "23.8")],
    "P": [("TGFF (paper, 65 nm, 1.2 V)", "13", "4.5", "12", "3.9"),
          ("proposed 1 (paper)", "40↑", "40↑", "7.4", "7.5"),
          ("proposed 2 (paper)", "40↑", "40↑", "8", "7.7")],
}
PAPER_NAME = {"hvseila_ref": "SEILA", "hvseila_imp": "improved latch", "hvdff_tg": "TGFF",
              "hvdff_rh1": "proposed 1", "hvdff_rh2": "proposed 2"}


def q(v):
    return f"{v:.3g}" if v is not None else None


def fig(br):
    """A bisected figure: its upper end (the smallest charge showing it); '<=' when it showed
    already at the lowest charge run."""
    lo, hi = br
    h = f"{hi:.0f}" if hi >= 1000 else f"{hi:.3g}"     # 1000, not 1e+03
    return f"<={h}" if lo == 0 else h


# the second look after the strike ('3.0 ns'): the stricter reading of the criterion is named by it
LOOK2 = E.after_onset(D.STD.TC2) + " ns"


def lowest(brackets):
    """The bracket with the smallest upper end (the lowest figure) of these, or None."""
    bs = [b for b in brackets if b and b[1] is not None]
    return min(bs, key=lambda b: b[1]) if bs else None


def early_note(up, early):
    """' (3.0 ns: X)' where the stricter reading (no late looks) finds a lower charge than the
    upset, i.e. where late recoveries hold the case below its upset charge; '' elsewhere."""
    if early is None or (up is not None and early[1] >= up[1]):
        return ""
    return f" ({LOOK2}: {fig(early)})"


def entry(rs, ceiling):
    """'Qcrit / upset' of the lowest over these cases ('>ceiling' where none), with the
    stricter reading's lowest charge where it lies below."""
    if not rs:
        return "n/a"
    if any(r.get("error") for r in rs):
        return "ERROR"
    up = lowest(r["upset"] for r in rs)
    cr = lowest(r["qcrit"] for r in rs)
    u = f"**{fig(up)}**" if up else f">{ceiling:g}"
    c = fig(cr) if cr else f">{ceiling:g}"
    return f"{c} / {u}{early_note(up, lowest(r.get('early') for r in rs))}"


def cell_entry(r, ceiling):
    if r is None:
        return "n/a"
    return entry([r], ceiling)


def paper_tables(data, L):
    meta = data["meta"]
    ceil = meta["ceiling"]
    latches = [c for c, i in data["duts"].items() if i["kind"] == "latch" and not c.startswith("fault")]
    ffs = [c for c, i in data["duts"].items() if i["kind"] == "ff"]
    for hit, title in (("N", "NMOS"), ("P", "PMOS")):
        L.append(f"### Latches, {title} drain hits (as the paper's Table {1 if hit == 'N' else 2})")
        L.append("")
        L.append("Holding state, stored DATA (D driven to !DATA). Entry: Qcrit / **upset charge** in fC, "
                 f"each the lowest over the cell's storage nodes (`>{ceil:g}` = none up to the ceiling).")
        L.append("")
        L.append("| cell | corner | pulse | DATA = 0 | DATA = 1 |")
        L.append("|---|---|---|---|---|")
        for c in latches:
            for cn in meta["corners"]:
                for sh in meta["shapes"]:
                    row = [label(c, data["duts"][c]), cn, sh]
                    for d in (0, 1):
                        sts = [s["name"] for s in data["duts"][c]["states"] if s["hold"] and s["data"] == d]
                        rs = [r for r in data["results"] if r["dut"] == c and r["corner"] == cn and r["shape"] == sh
                              and r["hit"] == hit and r["state"] in sts]
                        row.append(entry(rs, ceil))
                    L.append("| " + " | ".join(row) + " |")
        for name, a, b in PAPER_LATCH[hit]:
            L.append(f"| {name} | - | eq. (1), T = 20 ps | {a} | {b} |")
        L.append("")
    for hit, title in (("N", "NMOS"), ("P", "PMOS")):
        L.append(f"### Flip-flops, {title} drain hits (as the paper's Table {4 if hit == 'N' else 5})")
        L.append("")
        L.append("(DATA, CLK) states. Entry: Qcrit / **upset charge** in fC, each the lowest over the cell's storage "
                 f"nodes (`>{ceil:g}` = none up to the ceiling).")
        L.append("")
        L.append("| cell | corner | pulse | " + " | ".join(t for _, t in STATE_COLS) + " |")
        L.append("|---|---|---|" + "---|" * len(STATE_COLS))
        for c in ffs:
            for cn in meta["corners"]:
                for sh in meta["shapes"]:
                    row = [label(c, data["duts"][c]), cn, sh]
                    for st, _ in STATE_COLS:
                        rs = [r for r in data["results"] if r["dut"] == c and r["corner"] == cn and r["shape"] == sh
                              and r["hit"] == hit and r["state"] == st]
                        row.append(entry(rs, ceil))
                    L.append("| " + " | ".join(row) + " |")
        for name, *vals in PAPER_FF[hit]:
            L.append(f"| {name} | - | eq. (1), T = 20 ps | " + " | ".join(vals) + " |")
        L.append("")


def detail_tables(data, L):
    meta = data["meta"]
    ceil = meta["ceiling"]
    for c, info in data["duts"].items():
        L.append(f"### {label(c, info)}")
        L.append("")
        if c.startswith("fault"):
            L.append("Planted fault (bench/seu/faults.py), generated from the real cells' netlists.")
            L.append("")
        sts = {s["name"]: s for s in info["states"]}
        desc = ", ".join(f"{s['name']} = (DATA {s['data']}, CLK {s['clk']}: "
                         f"{'holding' if s['hold'] else 'transparent'}{', D -> !DATA' if s['dflip'] else ''})"
                         for s in info["states"])
        L.append(f"Kind {info['kind']} (from {info['model']}), output {info['out']}; states: {desc}.")
        L.append("Entry: Qcrit / **upset** in fC; `r` marks the hit that pushes the node toward its own "
                 "rail; n/a = no such drain on the node. Struck site = the sub-net of the node with the "
                 "largest drain area of the struck type.")
        L.append("")
        weak = {k: v["weak"] for k, v in data["golden"].items() if k.startswith(c + "|") and v["weak"]}
        if weak:
            L.append(f"Weak storage nodes in the golden runs (on their side of VDD/2 but within {E.DECIDED * 100:g} % VDD "
                     "of it; judged by that side only): " +
                     "; ".join(f"{k.split('|')[1]} {k.split('|')[2]}: " + ", ".join(f"{n} {v:.2f} V" for n, v in w.items())
                               for k, w in sorted(weak.items())) + ".")
            L.append("")
        for cn in meta["corners"]:
            cols = [(st, sh) for st in sts for sh in meta["shapes"]]
            L.append(f"**{c}, {cn}** ({srcname(info)}; `{meta['command']}`)")
            L.append("")
            L.append("| node | hit | site | " + " | ".join(f"{st} {sh}" for st, sh in cols) + " |")
            L.append("|---|---|---|" + "---|" * len(cols))
            nodes = info.get("struck") or list(info["sites"])
            for n in nodes:
                for hit, typ in (("N", "nmos"), ("P", "pmos")):
                    site = info["sites"].get(n, {}).get(typ)
                    row = [n, hit, site[0] if site else "-"]
                    for st, sh in cols:
                        if not site:
                            row.append("n/a")
                            continue
                        r = next((r for r in data["results"] if r["dut"] == c and r["corner"] == cn and
                                  r["shape"] == sh and r["state"] == st and r["node"] == n and r["hit"] == hit), None)
                        e = cell_entry(r, ceil) if r else "-"
                        if r and not r["sensitive"]:
                            e += " r"
                        row.append(e)
                    L.append("| " + " | ".join(row) + " |")
            L.append("")
        rs = [r for r in data["results"] if r["dut"] == c and not r.get("error")]
        if rs:
            vmin = min(r["vrange"][0] for r in rs)
            vmax = max(r["vrange"][1] for r in rs)
            nm = sum(1 for r in rs if r.get("upset_nonmono") or r.get("qcrit_nonmono"))
            retr = sum(x.get("retries", 0) for r in rs for x in r["runs"] if not x.get("fail"))
            late = [x for r in rs for x in r["runs"] if not x.get("fail") and x.get("late")]
            late_ok = sum(1 for x in late if not x["upset"])
            L.append(f"Struck-site voltage over all runs of {c}: {vmin:.2f} .. {vmax:.2f} V; "
                     f"non-monotonic cases (a charge above the first failure passes): {nm}; "
                     f"transients repeated with a smaller step: {retr}; {late_sentence(len(late), late_ok)}.")
            L.append("")


def late_sentence(n, ok):
    """The count of the runs judged at the late looks, in the criterion's words."""
    tl, ns = D.STD, E.after_onset
    return (f"runs not clean at the looks {ns(tl.TC1)}/{ns(tl.TC2)} ns after the strike with the output right, "
            f"judged again {ns(tl.TL1)}/{ns(tl.TL2)} ns after it: {n} ({ok} late recoveries, held; "
            f"{n - ok} upset)")


def late_section(data, L):
    """Every run held by a late recovery, per cell and case, with its charges and what was
    not clean at the first looks."""
    tl, ns = D.STD, E.after_onset
    L += ["## Late recoveries", "",
          f"Runs that the criterion (Method) holds only by its late looks: not clean {ns(tl.TC1)}/{ns(tl.TC2)} ns "
          f"after the strike, the output right at {ns(tl.TC2)} ns, and every node and the output right, settled "
          f"and decided {ns(tl.TL1)}/{ns(tl.TL2)} ns after it. A cell that holds by such runs has a storage node "
          f"(listed) wrong or undecided for several ns after the strike; no clock edge is simulated inside that "
          f"window. Counts per cell over every run of the run record, then every case with a late recovery: "
          f"its charges (fC) and what was not clean at {ns(tl.TC2)} ns (`unsettled:`/`undecided:` as in the "
          "case tables).", "",
          "| cell | runs judged late | late recoveries (held) | upset at the late looks | cases with a late recovery |",
          "|---|---|---|---|---|"]
    listed = []
    for c in data["duts"]:
        rs = [r for r in data["results"] if r["dut"] == c and not r.get("error")]
        late = [x for r in rs for x in r["runs"] if not x.get("fail") and x.get("late")]
        ok = [x for x in late if not x["upset"]]
        cs = [(r, [x for x in r["runs"] if not x.get("fail") and x.get("recovered")]) for r in rs]
        cs = [(r, xs) for r, xs in cs if xs]
        L.append(f"| {c} | {len(late)} | {len(ok)} | {len(late) - len(ok)} | {len(cs)} |")
        for r, xs in cs:
            what = sorted({x.get("early_nodes") or "?" for x in xs})
            qs = ", ".join(f"{x['q']:g}" for x in xs)
            listed.append(f"* {check.fmt_case(r)}: {qs} fC ({'; '.join(what)})")
    L.append("")
    L += (listed or ["No run of this record was held by a late recovery."]) + [""]


def compact_tables(data, L):
    """One table per DUT: rows = states, columns = struck nodes, each entry the lowest upset
    charge over every corner, pulse and hit run ('>ceiling' = none; n/a = no drain of the
    type the hit needs, in every run), for cells that hold almost everywhere."""
    meta = data["meta"]
    ceil = meta["ceiling"]
    for c, info in data["duts"].items():
        rs = [r for r in data["results"] if r["dut"] == c]
        runs = sorted({(r["corner"], r["shape"]) for r in rs})
        L.append(f"**{label(c, info)}** (lowest upset charge in fC over "
                 f"{', '.join(f'{cn} {sh}' for cn, sh in runs)}; `{meta['command']}`)")
        L.append("")
        nodes = info.get("struck") or list(info["sites"])
        L.append("| state | " + " | ".join(nodes) + " |")
        L.append("|---|" + "---|" * len(nodes))
        for st in info["states"]:
            row = []
            for n in nodes:
                m = [r for r in rs if r["state"] == st["name"] and r["node"] == n]
                if not m:
                    # the state ran, this node had no drain of the type the hit needs: n/a
                    row.append("n/a" if any(r["state"] == st["name"] for r in rs) else "-")
                elif any(r.get("error") for r in m):
                    row.append("ERROR")
                else:
                    ups = [r["upset"] for r in m if r["upset"][1] is not None]
                    row.append(f"**{fig(min(ups, key=lambda b: b[1]))}**" if ups else f">{ceil:g}")
            L.append(f"| {st['name']} | " + " | ".join(row) + " |")
        L.append("")


def tables(paths, compact):
    """The tables of these runs (stdout)."""
    L = []
    for p in paths:
        data = check.load(p)
        (compact_tables if compact else detail_tables)(data, L)
    print("\n".join(L))


def plot(data, cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    meta = data["meta"]
    fig, axes = plt.subplots(len(meta["corners"]), len(meta["shapes"]), figsize=(6 * len(meta["shapes"]),
                             4.2 * len(meta["corners"])), squeeze=False)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = {"d0c1": "-", "d1c1": "--", "d1c0": "-.", "d0c0": ":"}
    for i, cn in enumerate(meta["corners"]):
        vdd = common.corner(cn)["vdd"]
        for j, sh in enumerate(meta["shapes"]):
            ax = axes[i][j]
            seen = {}
            for r in data["results"]:
                if r["dut"] != cell or r["corner"] != cn or r["shape"] != sh or not r["sensitive"] or r.get("error"):
                    continue
                runs = [x for x in r["runs"] if not x.get("fail")]
                xs = [x["q"] for x in runs]
                ys = [x["smin"] if r["hit"] == "N" else x["smax"] for x in runs]
                key = f"{r['node']} {r['hit']}"
                col = seen.get(key) or colors[len(seen) % len(colors)]
                ax.plot(xs, ys, styles.get(r["state"], "-"), color=col, lw=0.8)
                seen.setdefault(key, col)
                ux = [x["q"] for x in runs if x["upset"]]
                uy = [(x["smin"] if r["hit"] == "N" else x["smax"]) for x in runs if x["upset"]]
                ax.plot(ux, uy, "x", color=col, ms=4)
            ax.axhline(vdd / 2, color="grey", lw=0.6)
            ax.axvline(meta["ceiling"], color="grey", lw=0.6, ls="--")
            ax.set_xscale("log")
            ax.set_xlabel("injected charge (fC)")
            ax.set_ylabel("struck site extreme (V)")
            ax.set_title(f"{cell} {cn} {pulses.SHAPE_TEXT.get(sh, sh)}", fontsize=9)
            from matplotlib.lines import Line2D
            hs = [Line2D([], [], color=c, lw=1.2) for c in seen.values()]
            hs += [Line2D([], [], color="k", ls=ls, lw=0.8) for ls in styles.values()]
            ax.legend(hs, list(seen) + list(styles), fontsize=6, ncol=2)
    fig.suptitle(f"{cell}: struck-site min (N hit) / max (P hit) vs charge; x = upset; "
                 "line style = state (d0c1 -, d1c1 --, d1c0 -., d0c0 :)", fontsize=9)
    fig.tight_layout()
    tmp = path + ".tmp.png"
    fig.savefig(tmp, dpi=110)
    plt.close(fig)
    os.replace(tmp, path)


def srcname(info):
    return "extracted" if info["source"] == "pex" else info["source"]


def label(c, info):
    """Cell name with its paper counterpart and, unless extracted, its netlist."""
    t = c + (f" ({PAPER_NAME[c]})" if c in PAPER_NAME else "")
    return t if info["source"] == "pex" else f"{t} [{srcname(info)}]"


def write(data, out, plots):
    meta = data["meta"]
    cmd = meta["command"]
    rep = f"python3 bench/seu/report.py --results {os.path.relpath(out_results(data), kit.ROOT)}"
    L = ["# SEU proof of the storage cells", "",
         f"Written by `{rep}` from the run `{cmd}` (plan {meta['plan']}; `make seu` runs both). "
         "Every figure below comes from that run; do not edit by hand.", ""]
    scm = [c for c, i in data["duts"].items() if i["source"] != "pex"]
    if scm:
        L += [f"**Netlists:** {', '.join(c for c, i in data['duts'].items() if i['source'] == 'pex') or 'none'} "
              f"ran on extracted netlists (R and C); **{', '.join(scm)} ran on their hand-written schematics "
              "(marked [schematic] everywhere: no layout yet, no parasitics)**. A cell runs on its extraction "
              "as soon as it is listed in cells/cells.list (then build/pex/<cell>.spice must exist).", ""]
    L += ["| cell | kind | netlist | file | Verilog model |", "|---|---|---|---|---|"]
    for c, i in data["duts"].items():
        L.append(f"| {c} | {i['kind']} | {srcname(i)} | `{i.get('netlist', '-')}` | `{i['model']}` |")
    L.append("")
    L += ["## Method", "",
          "* Engine: `bench/seu` (dut.py: netlist, states, strike sites; engine.py: ngspice sessions and the "
          "charge search; pulses.py: the sources; faults.py: the planted faults; check.py: the assertions). "
          "The golden run of each state simulates its whole timeline and takes its snapshot, every node "
          f"voltage {E.RESTART_LEAD * 1e9:g} ns before the strike onset; every strike run restarts from that "
          "snapshot (the inputs at their levels, every circuit node's voltage as its initial condition), and "
          "the restarted runs agree with runs of the whole timeline within tech/spec.tsv seu.restart_v and "
          "seu.restart_q (`python3 tests/seu/test_restart.py`, in make check). One ngspice process per chunk of "
          "cases of one cell, corner and state (pipe mode; every transient an `alter` of control sources), "
          "chunks in parallel.",
          f"* Corners {', '.join(meta['corners'])} from `tech/corners.tsv` (model section, supply, temperature).",
          "* Strike: a current source between the struck site and the rail of the struck junction: NMOS drain "
          "hit (N) = charge removed to VSS, PMOS drain hit (P) = charge added from VDD. A node holding 1 is "
          "struck by N, a node holding 0 by P; where a node carries both drain types both are injected in "
          "every state (the hit that pushes the node toward its own rail is marked `r`); a drain type the "
          "node does not carry is n/a (cells/<cell>/nodes, checked against the netlist). On an extracted "
          "netlist the site is the sub-net of the node with the largest drain area of the struck type.",
          "* Collection cut-off (as the schematic-level work, reports/topology.md section 4): the source stops "
          "once the struck junction is forward biased by 0.6 V (smooth, 50 mV wide). The kit's drain diodes "
          "carry only 5.6 uA (1 um NMOS) at 0.6 V forward, against mA peaks of the pulses, so a pure current "
          "source would drive a struck node to -15 / +20 V; a real junction stops collecting once its field "
          "has collapsed. The charge quoted is the pulse's nominal charge; the charge really delivered is "
          "logged per run (`qdel_fC` in runs.tsv): above a few hundred fC most of it is cut off.",
          "* Pulses: " + "; ".join(f"`{k}` = {v}" for k, v in pulses.SHAPE_TEXT.items()) + ". "
          "The paper uses eq. (1) with T = 20 ps for its 65 nm bulk process. Ours is 130 nm bulk with 3.3 V "
          "thick-oxide devices: deeper, lighter-doped drain junctions and wider depletion regions at 3.3 V "
          "reverse bias collect more slowly, so T = 50 ps (2.5x), the value of the schematic-level work; "
          "the double exponential (tr 10 ps drift rise, tf 200 ps diffusion tail, the range commonly used "
          "for 130 nm bulk) adds the slow tail that holds a struck node wrong longer, the harder case for "
          "a redundant cell. No measured SG13G2 collection time was available to us, so these are "
          "assumptions, and the figures depend on them: a cross-coupled hv inverter pair upsets at "
          "56-60 fC with T = 20 ps and 110-130 fC with T = 100 ps (shared/design/kit-notes.md). Each source "
          "integrates to Q: `python3 tests/seu/test_pulses.py` (in make check; it also plants a "
          "mis-normalised source and must catch it).",
          "* States (bench/seu/dut.py): (DATA, CLK); the clock drives CLK (flip-flops) or CKA = CKB with "
          "CKAN = CKBN = !clk (latches). Each state first writes !DATA, then DATA (phases of ~3 ns). "
          "Flip-flops: D = DATA throughout. Latches: the Verilog model says whether the clock level holds or "
          "is transparent; in a holding state D switches to !DATA after the latch closes (it must be "
          "ignored). The golden run (no strike) must give the model's output and every storage node the "
          f"value of the schematic's `Polarity` header, with every node within {E.RAIL * 100:g} % VDD of its rail (a node "
          "without the drain type that pulls it to its value, hvpplat's S3/S6 holding 0, only on its side of "
          "VDD/2), else the case is a bench error. Output load 2 fF (engine.CLOAD): the lightest a user can "
          "connect (the smallest input pin of the library is 1.45 fF), the harder case for a latch whose "
          "output is a storage node.",
          "* Clock-net test (`<cell>_clock`): every flip-flop struck on its internal clock nets (the inverter "
          "chains from CLK, found in the netlist), with D switched to !DATA 5.2 ns before the strike (0.3 ns "
          "after the falling edge of a CLK = 0 state; every node settled by the strike), so a glitch that "
          "opens a holding latch shows. Planted fault 3 (`<cell>_1chain`, bench/seu/faults.py): the flip-flop with every chain-B "
          "clock input moved to chain A, struck on its chain-A clock nets; such a strike must flip it.",
          f"* Figures per case: grid {', '.join(f'{g:g}' for g in meta['grid'])} fC, then bisection to "
          f"{meta.get('abs_tol', 1):g} fC or {meta.get('rel_tol', 0.02) * 100:g} % of the upset charge, of the "
          f"{LOOK2} figure and (where bisected) of Qcrit. **Qcrit** = the smallest "
          "charge at which the struck site crosses VDD/2 (the paper's definition); the **upset charge** = the "
          "smallest charge whose run is an upset. " + E.criterion_text() + f" The limits (the looks, "
          f"{E.DECIDED * 100:g} % VDD, the ceiling) are read from `tech/spec.tsv`, with their reasons. In the "
          "tables an entry shows the "
          f"{LOOK2} figure in brackets where it lies below the upset charge. "
          f"**Ceiling {meta['ceiling']:g} fC** (>= {check.FACTOR:g}x the lowest upset charge of hvdff_tg, "
          "section Ceiling); a case holds when no grid charge up to it upsets it (charges between grid "
          "points are not tried once a case holds at every grid point).",
          f"* Step control: {meta.get('nbreaks', '?')} breakpoints over the first {meta['win_len'] * 1e9:g} ns after the "
          f"onset ({meta.get('step', '?')}: dense where eq. (1) rises as sqrt(t)), {meta['tmax'] * 1e12:g} ps step cap "
          "elsewhere. Measured on the extracted hvdff_tg at tt, both pulses, the 48 sensitive cases of the check "
          "plan bisected to 2 % (27 upset figures), against uniform 2 ps breakpoints: ratio 1.15 (the full plan) "
          "gives the same upset figure in every case and the same struck-site extremes (-0.761 .. 4.067 V); "
          "ratio 1.4 (make check) moves 2 of 27 by one bisection step (-1 %), extremes the same; uniform 20 ps "
          "moved 5 and overshot the struck site to -1.54 V (the cut-off acts within a few ps).",
          ""]
    L += ["## Summary per cell", "",
          "Over every case of the run (all struck nodes, hits, states, pulses, corners). `holds` = cases "
          f"without upset up to {meta['ceiling']:g} fC.", "",
          f"| cell | netlist | cases | holds | lowest upset charge (fC) and its case | lowest {LOOK2} figure (fC) "
          "and its case | late recoveries (runs held by them) | lowest Qcrit (fC) |",
          "|---|---|---|---|---|---|---|---|"]
    for c, i in data["duts"].items():
        rs = [r for r in data["results"] if r["dut"] == c and not r.get("error")]
        if not rs:
            L.append(f"| {c} | {srcname(i)} | 0 | - | - | - | - | - |")
            continue
        _, re_ = check.lowest(rs, "early")
        ea = (f"{fig(re_['early'])} ({check.fmt_case(re_).split(' ', 1)[1]}; {re_['early_nodes']})" if re_ else "none")
        nlate = len(check.late_recoveries(data, c))
        qu, ru = check.lowest_upset(rs)
        _, rc = check.lowest(rs, "qcrit")
        up = (f"**{fig(ru['upset'])}** ({check.fmt_case(ru).split(' ', 1)[1]}; {ru['wrong']})" if ru else "none")
        qc = (f"{fig(rc['qcrit'])} ({check.fmt_case(rc).split(' ', 1)[1]})" if rc else
              ("not bisected (check plan)" if not meta.get("qcrit", True) else "none"))
        L.append(f"| {c} | {srcname(i)} | {len(rs)} | {sum(1 for r in rs if r['holds'])} | {up} | {ea} | {nlate} | {qc} |")
    L.append("")
    L += ["## Assertions (bench/seu/check.py on this run)", ""]
    for name, fn in check.ASSERTIONS.items():
        ok, verdict, _ = fn(data)
        L.append(f"* {verdict}")
    L.append("")
    late_section(data, L)
    if data["missing"]:
        L += ["## Cells not simulated", ""]
        L += [f"* {c}: {why}" for c, why in data["missing"].items()]
        L.append("")
    if data["errors"]:
        L += ["## Bench errors", ""] + [f"* {e}" for e in data["errors"]] + [""]
    tg = [r for r in data["results"] if r["dut"] == check.TG and not r.get("error")]
    qlow, rlow = check.lowest_upset(tg)
    L += ["## Ceiling", ""]
    if qlow is not None:
        L.append(f"Lowest upset charge of the extracted hvdff_tg: **{qlow:g} fC** (held at {rlow['upset'][0]:g} fC; "
                 f"{check.fmt_case(rlow)}, nodes {rlow['wrong']}). Ceiling {meta['ceiling']:g} fC = "
                 f"{meta['ceiling'] / qlow:.1f}x (required >= {check.FACTOR:g}x).")
    else:
        L.append("hvdff_tg has no upset charge in this run: the ceiling rule cannot be evaluated.")
    L.append("")
    L += ["## Tables in the paper's layout", "",
          "Ours: 130 nm bulk, 3.3 V thick-oxide devices, the netlists listed at the top, pulses and corners "
          "as in Method; the paper: 65 nm bulk, 1.2 V, eq. (1) with T = 20 ps, sweep ceiling 40 fC (`40↑`). "
          "The paper's Qcrit is defined as ours (the injected charge at which the struck output crosses "
          "mid-supply); it reports no separate upset charge. Its figures are there for comparison only "
          "(different process, supply, pulse and ceiling). The paper names states by DATA; which nodes hold 1 "
          "in a state depends on the schematic's polarity, so an NMOS figure of the paper's DATA = 0 column "
          "need not sit in the same column here.", ""]
    paper_tables(data, L)
    L += ["## Every case", ""]
    detail_tables(data, L)
    L += ["## Plots", ""]
    for c in data["duts"]:
        L.append(f"* `{os.path.relpath(os.path.join(plots, c + '.png'), kit.ROOT)}` (not committed)")
    L.append("")
    nruns = sum(len(r["runs"]) for r in data["results"])
    L += ["## Run", "",
          f"{len(data['results'])} cases, {nruns} transients, {meta['wall_s']:.0f} s wall with {meta['jobs']} "
          f"ngspice processes on a {meta['cpus']}-CPU machine"
          + (f", {meta['cpu_s']:.0f} CPU-seconds (ngspice and Python; about {meta['cpu_s'] / 2 / 60:.0f} min on "
             "2 cores, {:.0f} min on 8)".format(meta['cpu_s'] / 8 / 60) if meta.get("cpu_s") else "")
          + (f"; load average of the shared machine at the end: {meta['load']}" if meta.get("load") else "")
          + ". Raw tables: `runs.tsv`, `cases.tsv` beside the results file.", ""]
    ck = _CHECK.get("data")
    if ck:
        m = ck["meta"]
        n = sum(len(r["runs"]) for r in ck["results"])
        # its cases only: its wall time is make check's, not a benchmark of this target
        L += [f"The make check subset (`{m['command']}`, `{os.path.relpath(_CHECK['path'], kit.ROOT)}`): "
              f"{len(ck['results'])} cases at {', '.join(m['corners'])}, {n} transients.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L))
    os.replace(tmp, out)


_RESULTS = {}
_CHECK = {}


def out_results(data):
    return _RESULTS.get(id(data), "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--results", default=os.path.join(kit.ROOT, "build", "seu", "full", "results.json"))
    ap.add_argument("--out", default=os.path.join(kit.ROOT, "build", "reports", "seu.md"))
    ap.add_argument("--plots", default=os.path.join(kit.ROOT, "build", "seu", "plots"))
    ap.add_argument("--check-results", default=os.path.join(kit.ROOT, "build", "seu", "check", "results.json"),
                    help="the make check subset's results, whose run record is quoted if present")
    ap.add_argument("--tables", action="store_true", help="print the tables of the runs named only")
    ap.add_argument("--compact", action="store_true", help="with --tables: state x node, lowest over the runs")
    ap.add_argument("runs", nargs="*", metavar="RESULTS", help="with --tables: results files")
    a = ap.parse_args()
    if a.runs and not a.tables:
        kit.die("report.py: results files as arguments go with --tables (else --results FILE)")
    if a.tables:
        try:
            if not a.runs:
                kit.die("report.py --tables: name at least one results file")
            tables(a.runs, a.compact)
        except (kit.CheckError, OSError, KeyError) as e:
            kit.die(str(e))
        return
    try:
        data = check.load(a.results)
        _RESULTS[id(data)] = os.path.abspath(a.results)
        if a.check_results and os.path.exists(a.check_results) and \
                os.path.abspath(a.check_results) != os.path.abspath(a.results):
            _CHECK.update(data=check.load(a.check_results), path=os.path.abspath(a.check_results))
        os.makedirs(a.plots, exist_ok=True)
        for c in data["duts"]:
            plot(data, c, os.path.join(a.plots, c + ".png"))
        write(data, a.out, a.plots)
    except (kit.CheckError, OSError, KeyError) as e:
        kit.die(str(e))
    print(f"seu report: wrote {os.path.relpath(a.out, kit.ROOT)} and {len(data['duts'])} plot(s) in "
          f"{os.path.relpath(a.plots, kit.ROOT)}")


if __name__ == "__main__":
    main()
