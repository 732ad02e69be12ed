"""Shared helpers for the slice checks: the slice list, a slice's files, its hand-written
structural netlist and the device-level LVS reference derived from it.

Facts live in one place each: the slice list is slices/slices.list (name, folder), a
slice's structural netlist is slices/<folder>/<folder>.spice (its .subckt <name>: X instances
of our cells, the LVS reference), its pair list slices/<folder>/pairs, its Verilog model
slices/<folder>/<folder>.v. The cells' devices come from their hand-written schematics
(checks/cdl.py reads them). Everything generated for a slice goes under build/slice/.
"""
import os

import cdl
import kit

LIST = os.path.join(kit.ROOT, "slices", "slices.list")


def read_slice_list(path=None):
    """Rows of slices/slices.list as dicts: name, folder."""
    out = []
    for where, t in kit.table_rows(path or LIST):
        if len(t) != 2:
            raise kit.CheckError(f"{where}: want: name folder")
        out.append(dict(name=t[0], folder=t[1]))
    return out


def slice_entry(name):
    for e in read_slice_list():
        if e["name"] == name:
            return e
    raise kit.CheckError(f"unknown slice '{name}' (not in slices/slices.list)")


def slice_file(name, ext):
    """slices/<folder>/<folder><ext> (ext '.spice', '.v'), or slices/<folder>/pairs for ext 'pairs'."""
    e = slice_entry(name)
    d = os.path.join(kit.ROOT, "slices", e["folder"])
    return os.path.join(d, "pairs") if ext == "pairs" else os.path.join(d, e["folder"] + ext)


def gds(name, variant=""):
    """The generator's slice layout: build/slice/<name><variant>.gds (variant '', '_abut', '_nopair')."""
    return os.path.join(kit.ROOT, "build", "slice", name + variant + ".gds")


def run_dir(name, *parts):
    """build/slice/<name>/<parts>: one run folder per check."""
    return os.path.join(kit.ROOT, "build", "slice", name, *parts)


def _statements(path):
    """[(line number, tokens)] of a SPICE file: comments dropped, '+' continuations joined."""
    out = []
    for n, raw in enumerate(open(path), 1):
        s = raw.split(";", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise kit.CheckError(f"{path}:{n}: continuation without a statement")
            out[-1] = (out[-1][0], out[-1][1] + s[1:].split())
        else:
            out.append((n, s.split()))
    return out


def cell_library(cells):
    """{cell: (ports, device token lists)} from the cells' hand-written schematics."""
    lib, cache = {}, {}
    for c in cells:
        e = kit.cell_entry(c)
        path = kit.family_file(e, ".spice")
        sch = cache.setdefault(path, cdl.read_subckts(path))
        if c not in sch:
            raise kit.CheckError(f"no subcircuit {c} in {path}")
        lib[c] = sch[c]
    return lib


def read_structure(name, path=None):
    """(ports, [(instance, cell, nets, line)]) of the slice's .subckt <name> in its structural
    netlist (default slices/<folder>/<folder>.spice). Every instance must call a cell of
    cells/cells.list with as many nets as the cell's schematic has pins; nothing else (no
    device, no other statement) may sit in the slice's .subckt."""
    path = path or slice_file(name, ".spice")
    if not os.path.exists(path):
        raise kit.CheckError(f"slice netlist missing: {path}")
    ports, insts, cur, seen = None, [], None, False
    for n, t in _statements(path):
        k = t[0].lower()
        if k == ".subckt":
            if cur is not None:
                raise kit.CheckError(f"{path}:{n}: .subckt inside .subckt {cur}")
            if len(t) < 2:
                raise kit.CheckError(f"{path}:{n}: .subckt without a name")
            cur = t[1]
            if cur == name:
                if seen:
                    raise kit.CheckError(f"{path}:{n}: second .subckt {name}")
                seen, ports = True, [p for p in t[2:] if "=" not in p]
        elif k == ".ends":
            if cur is None:
                raise kit.CheckError(f"{path}:{n}: .ends without .subckt")
            cur = None
        elif cur == name:
            if not k.startswith("x") or len(t) < 2:
                raise kit.CheckError(f"{path}:{n}: want an instance 'Xname net ... cell' in slice {name}, got '{t[0]}'")
            cell = t[-1]
            try:
                kit.cell_entry(cell)
            except kit.CheckError:
                raise kit.CheckError(f"{path}:{n}: instance {t[0]} calls '{cell}', not a cell of cells/cells.list")
            insts.append((t[0], cell, t[1:-1], n))
    if cur is not None:
        raise kit.CheckError(f"{path}: subcircuit {cur} has no .ends")
    if not seen:
        raise kit.CheckError(f"{path}: no .subckt {name}")
    if not insts:
        raise kit.CheckError(f"{path}: .subckt {name} has no instances")
    lib = cell_library(sorted({c for _, c, _, _ in insts}))
    names = set()
    for inst, cell, nets, n in insts:
        if inst in names:
            raise kit.CheckError(f"{path}:{n}: instance name {inst} used twice")
        names.add(inst)
        if len(nets) != len(lib[cell][0]):
            raise kit.CheckError(f"{path}:{n}: {inst} gives {len(nets)} nets to {cell}, which has "
                                 f"{len(lib[cell][0])} pins ({' '.join(lib[cell][0])})")
    return ports, insts


def write_copy(name, lines, out):
    """Write the lines of a damaged copy of a slice's structural netlist to `out` (under a
    temporary name); it must still read as one. Returns out."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.writelines(lines)
    os.replace(out + ".tmp", out)
    read_structure(name, out)
    return out


def order_note(name, ports):
    """'' when the slice's subckt line lists its ports in its interface order (its Verilog
    model's ports, then VDD VSS: checks/cdl.py interface); else how they differ."""
    return cdl.order_note(name, ports, slice_file(name, ".v"))


def swap_ports(name, a, b, out, path=None):
    """Write a damaged copy of the slice's structural netlist to `out`: ports a and b
    exchanged on its subckt line (the instances untouched). Returns out."""
    path = path or slice_file(name, ".spice")
    ports, _ = read_structure(name, path)
    if a not in ports or b not in ports or a == b:
        raise kit.CheckError(f"swap ports {a}/{b}: not two ports of the subckt line of {name} in {path}")
    text = []
    for raw in open(path):
        t = raw.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == name:
            raw = " ".join(b if x == a else a if x == b else x for x in t) + "\n"
        text.append(raw)
    return write_copy(name, text, out)


def cells_of(name, path=None):
    """The cells the slice instantiates, sorted."""
    return sorted({c for _, c, _, _ in read_structure(name, path)[1]})


def flat_devices(name, path=None, form="m"):
    """(ports, device lines) of the slice expanded to devices: every instance replaced by its
    cell's schematic devices, device <dev>__<inst>, the cell's internal nets <inst>__<net>,
    its pins on the slice's nets."""
    ports, insts = read_structure(name, path)
    lib = cell_library(sorted({c for _, c, _, _ in insts}))
    conv = cdl.FORMS[form]
    out = []
    for inst, cell, nets, _ in insts:
        pins, devices = lib[cell]
        conn = dict(zip(pins, nets))
        for d in devices:
            t = [f"{d[0]}__{inst}"] + [conn.get(x, f"{inst}__{x}") for x in d[1:5]] + d[5:]
            out.append(conv(t))
    return ports, out


def flat_cdl(name, path=None, form="m"):
    """The slice's LVS reference at device level (see flat_devices), one .SUBCKT <name>."""
    src = os.path.basename(path or slice_file(name, ".spice"))
    ports, lines = flat_devices(name, path, form)
    head = [f"* {name}: its structural netlist ({src}) expanded to devices with the cells'",
            "* hand-written schematics by checks/slices.py (cell devices <dev>__<inst>, cell nets <inst>__<net>)",
            f".SUBCKT {name} {' '.join(ports)}"]
    return "\n".join(head + lines + [f".ENDS {name}", ""])


def swap_nets(name, a, b, out, path=None):
    """Write a damaged copy of the slice's structural netlist to `out`: nets a and b exchanged
    on every instance line of the slice (ports untouched). Returns out."""
    path = path or slice_file(name, ".spice")
    _, insts = read_structure(name, path)
    lines = {n: (inst, cell) for inst, cell, _, n in insts}
    text, changed = [], False
    for n, raw in enumerate(open(path), 1):
        if n in lines:
            t = raw.split(";", 1)[0].split()
            if t[0] != lines[n][0] or t[-1] != lines[n][1]:
                raise kit.CheckError(f"{path}:{n}: swap wants instance {lines[n][0]} on one line")
            new = [b if x == a else a if x == b else x for x in t[1:-1]]
            if new != t[1:-1]:
                changed = True
            raw = " ".join([t[0]] + new + [t[-1]]) + "\n"
        text.append(raw)
    if not changed:
        raise kit.CheckError(f"swap {a}/{b}: neither net is on an instance line of {path}")
    return write_copy(name, text, out)


def subckt_text(name, path=None):
    """The slice's .subckt ... .ends block as written in its structural netlist."""
    path = path or slice_file(name, ".spice")
    read_structure(name, path)
    out, inside = [], False
    for raw in open(path):
        t = raw.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == name:
            inside = True
        if inside:
            out.append(raw.rstrip("\n"))
            if t and t[0].lower() == ".ends":
                break
    return "\n".join(out) + "\n"


def hier_cdl(name, path=None, form="x"):
    """The slice's structural netlist as written, after the subcircuits of the cells it uses
    (their hand-written schematics in `form`: x for netgen and ngspice, m for KLayout)."""
    lib = cell_library(cells_of(name, path))
    src = os.path.basename(path or slice_file(name, ".spice"))
    parts = [f"* {name}: {src} with the schematics of its cells (checks/slices.py)"]
    parts += [cdl.subckt_cdl(c, *lib[c], form=form) for c in sorted(lib)]
    parts.append(subckt_text(name, path))
    return "\n".join(parts)
