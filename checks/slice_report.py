#!/usr/bin/env python3
"""The slice report: for every slice of slices/slices.list, its figures from the generator
(build/slice/<slice>.tsv, written by `tuffgen --slice`), the pair distances measured on its
GDS (build/slice/<slice>/pairs.tsv, written by `checks/pair_spacing.py --slice`), the
verdicts of its sign-off checks (build/check/slice/<kind>/<slice>*.txt) and a plot of the
slice with its pair nets (build/slice/<slice>_pairs.png), each figure with the command that
made it.

    slice_report.py [--out FILE] [--no-plot]

Default out: build/reports/slice.md (`make check` writes it; `make reports` copies it into
reports/). A figure whose command has not run is written as "not measured", never guessed; no
wall time but the router benchmark of its own target (`make slice-bench`). Exit 0, or 2 on
an error (nothing written).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import slices  # noqa: E402

sys.path.insert(0, os.path.join(kit.ROOT, "bench", "char"))
import cellspec  # noqa: E402  (the one reader of the generated LEF's sizes)

B = os.path.join(kit.ROOT, "build")
# (check kind, GDS variant, what it proves); the command is make build/check/slice/<kind>/<slice><variant>.ok;
# the shift test has one stamp per corner of tech/corners.tsv
CHECKS = (("drc", "", "the kit's DRC (run_drc.py --no_density, full deck) on the slice"),
          ("drc", "_abut", "the kit's DRC on two slices abutted"),
          ("lvs", "", "the kit's KLayout LVS against the hand-written netlist, its ports in the model's order"),
          ("pex", "", "Magic extraction (R and C), netgen against the netlist, its ports in the model's order"),
          *(("sim", f"_{c['name']}", f"the shift test on the extraction, {c['name']}") for c in kit.read_corners()),
          ("faults", "", "the shift test fails on damaged netlists"),
          ("pairs", "", "pair distances on the GDS; the planted faults fail"),
          ("xor", "", "XOR against every kit cell"),
          ("width", "", "the slice as wide as the kit's IO pads (their LEF), the abutted pair one pad apart"))
COLOURS = ("#d62728", "#1f77b4", "#ff7f0e", "#17becf", "#2ca02c", "#9467bd")


def read_figures(name):
    """The generator's figures {key: value}; 'pair', 'place', 'tap' rows as lists of fields."""
    path = os.path.join(B, "slice", name + ".tsv")
    if not os.path.exists(path):
        raise kit.CheckError(f"{path} missing (run make slice)")
    out = {"pair": [], "place": [], "tap": []}
    for n, line in enumerate(open(path), 1):
        if line.startswith("#") or not line.strip():
            continue
        t = line.rstrip("\n").split("\t")
        if t[0] in ("pair", "place", "tap"):
            out[t[0]].append(t[1:])
        elif len(t) == 2:
            out[t[0]] = t[1]
        else:
            raise kit.CheckError(f"{path}:{n}: want: key<TAB>value")
    for k in ("width_um", "height_um", "area_um2", "rows", "cells", "utilisation_pct", "expansions", "route_ms"):
        if k not in out:
            raise kit.CheckError(f"{path}: no {k}")
    return out


def read_tsv(path):
    if not os.path.exists(path):
        return None
    return [line.rstrip("\n").split("\t") for line in open(path) if line.strip() and not line.startswith("#")]


def verdict(kind, name):
    path = os.path.join(B, "check", "slice", kind, name + ".txt")
    if not os.path.exists(path) or not os.path.getsize(path):
        return "not run"
    return open(path).read().strip().splitlines()[-1].replace(kit.ROOT + os.sep, "")


def plot(name, fig, out):
    """The slice outline, its instances and tap columns, and every shape of its pair nets
    (all traced layers, in the plane) as measured by the pair check; each pair's closest
    point marked with its distance."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon, Rectangle
    import pair_spacing
    plist = pair_spacing.read_pairs(slices.slice_file(name, "pairs"))
    _, l2n, layers, labels, dbu = pair_spacing.top_labels(slices.gds(name), name)
    want = sorted({n for a, b, _, _ in plist for n in (a, b)})
    nets = pair_spacing.slice_net_shapes(l2n, layers, labels, want)
    W, H, rows = float(fig["width_um"]), float(fig["height_um"]), int(fig["rows"])
    rh = H / rows
    sizes = cellspec.lef_sizes()
    f, ax = plt.subplots(figsize=(16, 16 * H / W + 1.5))
    ax.add_patch(Rectangle((0, 0), W, H, fill=False, lw=1.5, ec="black"))
    for r in range(1, rows):
        ax.axhline(r * rh, color="0.85", lw=0.6, zorder=0)
    tap_w = sizes.get("hvtap", (0.96, rh))[0]
    for (x,) in fig["tap"]:
        ax.add_patch(Rectangle((float(x), rh), tap_w, rh * 2, fc="0.75", ec="0.5", lw=0.5))
    for inst, cell, x, row in fig["place"]:
        w, h = sizes.get(cell, (0, 0))
        ax.add_patch(Rectangle((float(x), int(row) * rh), w, h, fc="#f4f1e8", ec="0.3", lw=0.8))
        ax.text(float(x) + w / 2, int(row) * rh + h / 2, f"{inst}\n{cell}", ha="center", va="center", fontsize=7)
    for i, n in enumerate(want):
        if n not in nets:
            continue
        for p in nets[n][0].each():
            pts = [(q.x * dbu, q.y * dbu) for q in p.each_point_hull()]
            ax.add_patch(Polygon(pts, closed=True, fc=COLOURS[i % len(COLOURS)], ec="none", alpha=0.75))
        ax.plot([], [], color=COLOURS[i % len(COLOURS)], lw=6, label=n)
    for a, b, mn, _ in plist:
        if a in nets and b in nets:
            d, at = pair_spacing.plane_dist(nets[a][0], nets[b][0], where=True)
            if at is not None:
                ax.plot(at.x * dbu, at.y * dbu, "kx", ms=9, mew=2)
                ax.annotate(f"{a}/{b} {d * dbu:.3f} um (min {mn:g})", (at.x * dbu, at.y * dbu), xytext=(8, 8),
                            textcoords="offset points", fontsize=8, bbox=dict(fc="white", ec="0.5", lw=0.5))
    ax.set_xlim(-1, W + 1)
    ax.set_ylim(-1, H + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(loc="upper right", fontsize=8, ncol=len(want))
    ax.set_title(f"{name}: {W:g} x {H:g} um; pair nets as the pair check traces them on the GDS")
    f.tight_layout()
    tmp = out + ".tmp.png"
    f.savefig(tmp, dpi=110)
    plt.close(f)
    os.replace(tmp, out)


def floorplan_text(path, fig):
    """The tiler's choices for this slice, in words, from its floorplan file."""
    rows, chans, gap, cols, ports = 0, [], 0, [], []
    for n, line in enumerate(open(path), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "rows":
            rows = int(t[1])
        elif t[0] == "channel":
            chans = [int(x) for x in t[1:]]
        elif t[0] == "gap":
            gap = int(t[1])
        elif t[0] == "column":
            cols.append(" over ".join(reversed(t[1:])) if len(t) > 2 else t[1])
        elif t[0] == "port":
            ports.append(f"{t[1]} {t[2]} (track {t[3]})")
    cell_rows = [r for r in range(rows) if r not in chans]
    return [f"Tiler's choices (`{os.path.relpath(path, kit.ROOT)}`): {rows} rows; rows "
            + ", ".join(map(str, chans)) + " are routing channels (the rails only, no device and no well: "
            "their Metal1 tracks carry the router's horizontal runs), rows " + ", ".join(map(str, cell_rows)) + " the cells' double-height "
            f"band. Columns left to right: {', '.join(cols)}, {gap} fill sites between two columns (room for "
            "the router's Metal2). Taps: an hvtap on every cell row at the left edge, again wherever the next "
            "column would take the run from the last tap past the row's tap spacing (`tech/row.cfg`), and in the "
            "trailing fill so that the next slice's first tap, at the right edge, is within the spacing too. "
            "Fill: hvfill, widest first, in every site of the cell rows left; the part of the pad width that is no whole site "
            f"({float(fig.get('edge_strip_um', 0)):g} um) is an edge strip of the fill's rails and wells. "
            "Rails and wells reach both edges. Ports: " + ", ".join(ports) + ". The router uses Metal1, Via1 "
            "and Metal2 only (no layer above Metal2), every width, space, enclosure and pitch read from the "
            "kit's files.", ""]


def bench_line(name, ms):
    """The report's line on the router time benchmark: the median (the upper middle of an even
    count), least and greatest of the runs' times ms."""
    return (f"Router time benchmark (`make slice-bench`: `tuffgen --slice {name}` run {len(ms)} times, "
            f"the router's own clock): median {sorted(ms)[len(ms) // 2]:.0f} ms, min {min(ms):.0f}, max {max(ms):.0f} ms.")


def section(name, draw):
    fig = read_figures(name)
    e = slices.slice_entry(name)
    folder = f"slices/{e['folder']}"
    lines = [f"## {name}", ""]
    lines += [f"Netlist `{folder}/{e['folder']}.spice` (hand-written, the LVS reference), model "
              f"`{folder}/{e['folder']}.v`, pairs `{folder}/pairs`, floorplan `{folder}/floorplan` "
              "(rows, channels, columns, ports, the tap policy: read it there).", ""]
    lines += ["Figures from `make slice` (`build/cmake/tuffgen --out build --slice " + name + "`, "
              f"`build/slice/{name}.tsv`):", ""]
    W, H = float(fig["width_um"]), float(fig["height_um"])
    lines += ["| figure | value |", "|---|---|",
              f"| size | {W:g} x {H:g} um (width = the kit's IO pad width, read from its sg13g2_io LEF) |",
              f"| area | {float(fig['area_um2']):g} um2 |",
              f"| rows | {fig['rows']} of 6.30 um |",
              f"| cells | {fig['cells']} instances ({float(fig['cell_area_um2']):g} um2), "
              f"{fig.get('taps', '?')} taps, {fig.get('fill_pieces', '?')} fill and edge pieces |",
              f"| utilisation | {float(fig['utilisation_pct']):.1f} % (instances' area / slice area) |",
              f"| edge strip | {float(fig.get('edge_strip_um', 0)):g} um (the pad width less whole sites) |",
              f"| router | {fig.get('routed_nets', '?')} nets, grid {fig.get('grid', '?')}, {fig.get('rounds', '?')} rounds, "
              f"{fig.get('searches', '?')} A* searches, {fig['expansions']} expansions |",
              ""]
    lines += floorplan_text(os.path.join(kit.ROOT, folder, "floorplan"), fig)
    lines += ["Placement (`build/slice/" + name + ".tsv`): "
              + ", ".join(f"{i} ({c}) at x {float(x):g} um, row {r}" for i, c, x, r in fig["place"])
              + "; tap columns at x " + ", ".join(f"{float(x):g}" for (x,) in fig["tap"]) + " um.", ""]
    bench = read_tsv(os.path.join(B, "slice", name + ".bench.tsv"))
    if bench:
        lines += [bench_line(name, [float(r[0]) for r in bench]), ""]
    else:
        lines += ["Router time benchmark: not measured (`make slice-bench`).", ""]
    pairs = read_tsv(os.path.join(B, "slice", name, "pairs.tsv"))
    lines += [f"Pair distances, measured on `build/slice/{name}.gds` by klayout.db (every shape of the two nets: "
              "diffusion, GatPoly, Cont, Metal1, Via1, Metal2, inside the cells and routed, across layers, in the "
              f"plane): `python3 checks/pair_spacing.py --slice {name} --tsv build/slice/{name}/pairs.tsv`", ""]
    if pairs:
        lines += ["| pair | minimum | measured | closest | verdict |", "|---|---|---|---|---|"]
        for r in pairs:
            lines.append(f"| {r[1]} / {r[2]} | {float(r[3]):g} um | {r[4]} um | {r[5]} | {r[6]} |")
    else:
        lines.append("not measured")
    lines.append("")
    nopair = slices.gds(name, "_nopair")
    if os.path.exists(nopair):
        import pair_spacing
        rows, _ = pair_spacing.measure_slice(nopair, name, pair_spacing.read_pairs(slices.slice_file(name, "pairs")))
        lines += ["The planted fault: the same slice routed without the pair constraint by a copy of the "
                  "generator's source with `tests/slice/nopair.patch` applied, built apart (`tests/slice/build_nopair.sh "
                  + name + " build`), measured the same way (`python3 checks/pair_spacing.py --slice " + name
                  + f" --gds build/slice/{name}_nopair.gds`): "
                  + "; ".join(f"{a}/{b} {d:.3f} um ({'below' if d is not None and d + 1e-9 < mn else 'not below'} {mn:g})"
                              for a, b, mn, d, _, _ in rows if d is not None) + ".", ""]
    png = os.path.join(B, "slice", name + "_pairs.png")
    if draw:
        plot(name, fig, png)
    lines += [f"Plot: `build/slice/{name}_pairs.png` (`python3 checks/slice_report.py`), the pair nets as "
              "the check traces them; layout picture `build/slice/" + name + ".png` (`make slice`).", ""]
    lines += ["Sign-off (`make check`; each line is the check's own verdict):", "", "| check | command | verdict |", "|---|---|---|"]
    for kind, var, what in CHECKS:
        lines.append(f"| {what} | `make build/check/slice/{kind}/{name}{var}.ok` | {verdict(kind, name + var)} |")
    lines.append("")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=os.path.join(B, "reports", "slice.md"))
    ap.add_argument("--no-plot", action="store_true")
    a = ap.parse_args()
    try:
        text = ["# Slices", "",
                "Written by `python3 checks/slice_report.py` from the files that `make slice` and `make check` "
                "leave in build/, into build/reports/slice.md (`make reports` copies it here). Every figure names "
                "the command that made it.", ""]
        for e in slices.read_slice_list():
            text += section(e["name"], not a.no_plot)
    except (kit.CheckError, OSError) as ex:
        kit.die(str(ex))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(text).rstrip() + "\n")
    os.replace(tmp, a.out)
    print(f"slice report: wrote {os.path.relpath(a.out, kit.ROOT)}")


if __name__ == "__main__":
    main()
