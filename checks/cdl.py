#!/usr/bin/env python3
"""Derive the M-form CDL that the kit's KLayout LVS deck reads from our hand-written
X-form schematics, and wrap a cell in its LVS context (hvtap | cell | hvtap), matching the
context GDS the generator writes.

    cdl.py CELL OUT.cdl [--schematic FILE] [--form m|x]
    cdl.py --library OUT.cdl [--form m|x]

--schematic replaces the cell's schematic (used by the damage tests on a damaged copy).
--library writes every shipped cell of cells/cells.list (the masters of a routed block).
--form x writes the X-form (subcircuit-call devices, lower-case w/l) that netgen and the
kit's netgen setup read (checks/pex.py); the default m is the KLayout deck's M-form CDL.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402


def read_subckts(path):
    """name -> (ports, [device lines as token lists]) of every .subckt in a SPICE file."""
    lines = []
    for n, raw in enumerate(open(path), 1):
        raw = raw.split(";", 1)[0].rstrip()
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise kit.CheckError(f"{path}:{n}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((n, s))
    out, cur = {}, None
    for n, s in lines:
        t = s.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            out[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif k == ".ends":
            cur = None
        elif k.startswith("x"):
            if cur is None:
                raise kit.CheckError(f"{path}:{n}: device outside a subcircuit")
            if len(t) < 6 or t[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
                raise kit.CheckError(f"{path}:{n}: want X-form sg13_hv_nmos/sg13_hv_pmos device")
            check_params(t, f"{path}:{n}")
            out[cur][1].append(t)
        elif k.startswith("."):
            continue
        else:
            raise kit.CheckError(f"{path}:{n}: unexpected statement '{t[0]}'")
    if cur is not None:
        raise kit.CheckError(f"{path}: subcircuit {cur} has no .ends")
    return out


def check_params(tokens, where):
    """Every parameter of a device line key=value with a SPICE number, each key once, w and l
    present: a malformed one (l0.45u) would otherwise be dropped and LVS see no length."""
    seen = set()
    for p in tokens[6:]:
        key, eq, val = p.partition("=")
        if not eq or not key:
            raise kit.CheckError(f"{where}: device {tokens[0]}: parameter '{p}' is not key=value")
        try:
            kit.spice_number(val)
        except ValueError as e:
            raise kit.CheckError(f"{where}: device {tokens[0]}: {key}={val}: {e}")
        if key.lower() in seen:
            raise kit.CheckError(f"{where}: device {tokens[0]}: {key} given twice")
        seen.add(key.lower())
    for key in ("w", "l"):
        if key not in seen:
            raise kit.CheckError(f"{where}: device {tokens[0]}: no {key}=")


def to_m_form(tokens):
    """XMN1 d g s b sg13_hv_nmos w=1u l=0.45u -> MN1 d g s b sg13_hv_nmos W=1u L=0.45u"""
    name = tokens[0][1:]
    if not name.upper().startswith("M"):
        name = "M" + name
    params = []
    for p in tokens[6:]:
        key, _, val = p.partition("=")
        if key.lower() in ("w", "l"):
            params.append(f"{key.upper()}={val}")
    return " ".join([name] + tokens[1:6] + params)


def to_x_form(tokens):
    """XMN1 d g s b sg13_hv_nmos w=1u l=0.45u (other parameters dropped), for netgen."""
    params = []
    for p in tokens[6:]:
        key, _, val = p.partition("=")
        if key.lower() in ("w", "l"):
            params.append(f"{key.lower()}={val}")
    return " ".join(tokens[:6] + params)


FORMS = {"m": to_m_form, "x": to_x_form}


def subckt_cdl(name, ports, devices, form="m"):
    conv = FORMS[form]
    body = [f".SUBCKT {name} {' '.join(ports)}"] + [conv(d) for d in devices] + [f".ENDS {name}"]
    return "\n".join(body) + "\n"


POWER = ("VDD", "VSS")


def interface(name, model=None):
    """The port order by which a cell is instantiated: the ports of its Verilog model in
    declaration order, then VDD VSS. Its schematic's subckt line must list its ports in this
    order, since every netlist that instantiates the cell (a slice's, a chip team's) connects
    it by position. `model`: another model file of module `name` (default the cell's own)."""
    model = model or kit.family_file(kit.cell_entry(name), ".v")
    return [p for _, p in kit.verilog_ports(model, name)] + list(POWER)


def order_note(name, ports, model=None):
    """'' when a subckt line's ports are in the cell's interface order; else a sentence saying
    how they differ (the cause to report beside an LVS mismatch)."""
    want = interface(name, model)
    if list(ports) == want:
        return ""
    return f"the subckt line of {name} lists its ports as {' '.join(ports)}, its Verilog model as {' '.join(want)}"


def context_cdl(cell, schematic=None, ctx_file=None, form="m"):
    """The LVS reference of CELL in its context: the instances tuffgen placed (listed in
    build/drc/CELL.ctx), each cell's own schematic, each instance connected by position in
    its cell's interface order (as any netlist that uses the cell connects it), with the
    context's nets named by that order. A subckt line whose ports are in another order then
    wires its devices to other nets than the layout's labels, and LVS fails; a subckt line
    with another number of ports than the interface is an error."""
    kit.cell_entry(cell)  # unknown names fail here
    ctx_file = ctx_file or os.path.join(kit.ROOT, "build", "drc", cell + ".ctx")
    if not os.path.exists(ctx_file):
        raise kit.CheckError(f"context list missing: {ctx_file} (run make first)")
    insts = [l.strip() for l in open(ctx_file) if l.strip() and not l.startswith("#")]
    subckts = {}
    for name in dict.fromkeys(insts):
        e = kit.cell_entry(name)
        path = schematic if (name == cell and schematic) else kit.family_file(e, ".spice")
        sch = read_subckts(path)
        if name not in sch:
            raise kit.CheckError(f"no subcircuit {name} in {path}")
        subckts[name] = sch[name]
    order = {}
    for n in subckts:
        order[n] = interface(n)
        if len(order[n]) != len(subckts[n][0]):
            raise kit.CheckError(f"{order_note(n, subckts[n][0])}: {len(subckts[n][0])} ports against "
                                 f"{len(order[n])}, so no instance line connects it")
    out = ["* LVS reference, derived by checks/cdl.py from the hand-written schematics"]
    if form not in FORMS:
        raise kit.CheckError(f"unknown netlist form '{form}' (want m or x)")
    out += [subckt_cdl(n, *subckts[n], form=form) for n in subckts]
    lines = [f"X{i} {' '.join(order[n])} {n}" for i, n in enumerate(insts)]
    out.append(f".SUBCKT {cell}_ctx {' '.join(order[cell])}\n" + "\n".join(lines) + f"\n.ENDS {cell}_ctx\n")
    return "\n".join(out)


def library_cdl(form="m"):
    """Every shipped cell's schematic, for the LVS of a block built from the library."""
    out = ["* tuffslice cells, derived by checks/cdl.py from the hand-written schematics"]
    cache = {}
    for e in kit.read_cell_list():
        if not e["shipped"]:
            continue
        path = kit.family_file(e, ".spice")
        sch = cache.setdefault(path, read_subckts(path))
        if e["name"] not in sch:
            raise kit.CheckError(f"no subcircuit {e['name']} in {path}")
        out.append(subckt_cdl(e["name"], *sch[e["name"]], form=form))
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("out", nargs="?")
    ap.add_argument("--library", metavar="OUT")
    ap.add_argument("--schematic")
    ap.add_argument("--form", choices=sorted(FORMS), default="m")
    a = ap.parse_args()
    if a.library:
        a.out = a.library
    elif not (a.cell and a.out):
        ap.error("want CELL OUT.cdl, or --library OUT.cdl")
    try:
        text = library_cdl(a.form) if a.library else context_cdl(a.cell, a.schematic, form=a.form)
        tmp = a.out + ".tmp"
        with open(tmp, "w") as f:
            f.write(text)
        os.replace(tmp, a.out)
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))


if __name__ == "__main__":
    main()
