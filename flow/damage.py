#!/usr/bin/env python3
"""The block's sign-off must be able to fail: damaged copies of the routed, merged GDS
(build/flow/damage/, the original is never touched), each signed off by flow/signoff.py
--gds, which must exit 1 with the matching check failing.

    damage.py --result DIR --work DIR [--cases FILE] [--apply-only]
    damage.py --result DIR --pick OUT     maintenance: write a fresh case file to OUT

The case file (default tests/cases/damage/block.tsv) has one row per damage run: the kind
and a point X Y (um) on the routed Metal2 wire of the top cell it damages (a Metal2 shape
of at least tech/spec.tsv block.wire_um long, the only Metal2 shape of the top cell there):
  spacing X Y  the wire gets a copy beside it at half of Mn_b (the kit's rule value) from
               it, touching no other Metal2: the kit's DRC must report M2.b;
  cut     X Y  the wire is deleted: the kit's LVS must not match.
A malformed row or one that no longer applies to the routed block (no wire there, a copy
that would touch another wire) is an error naming the file and line (exit 2) before any
sign-off runs. --apply-only damages the copies and stops. --pick chooses the wires afresh
for when the block changes (a seeded generator, the seed of the committed file) and writes
a case file to OUT. One line per row, then "N passed, N failed". Exit 1 when a damage went
unnoticed, 2 on error.
"""
import argparse
import os
import random
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "checks"))
import kit  # noqa: E402

DESIGN = "tuff_slice"
CASES = os.path.join(kit.ROOT, "tests", "cases", "damage", "block.tsv")
KINDS = {"spacing": ("drc", "M2.b"), "cut": ("lvs", "MISMATCH")}
PICK_SEED = 1


def read_cases(path):
    """[(where, kind, x, y)] of a case file; a malformed row raises naming file:line."""
    out = []
    for where, t in kit.table_rows(path):
        if t[0] not in KINDS or len(t) != 3:
            raise kit.CheckError(f"{where}: want: {' | '.join(KINDS)} X Y")
        try:
            out.append((where, t[0], float(t[1]), float(t[2])))
        except ValueError:
            raise kit.CheckError(f"{where}: bad number in '{' '.join(t[1:])}'") from None
    if not out:
        raise kit.CheckError(f"{kit.shown(path)}: no case")
    return out


def wire_least(ly):
    """The least length of a routed Metal2 wire in the layout's database units (tech/spec.tsv
    block.wire_um)."""
    return round(kit.spec("block.wire_um") / ly.dbu)


def is_wire(s, least):
    """A routed Metal2 shape: its bounding box's longer side at least `least` (database units,
    wire_least)."""
    b = s.bbox()
    return (s.is_path() or s.is_box() or s.is_polygon()) and max(b.width(), b.height()) >= least


def wires(top, m2):
    """Routed Metal2 wires of the top cell, in a fixed order."""
    least = wire_least(top.layout())
    out = [s for s in top.shapes(m2).each() if is_wire(s, least)]
    out.sort(key=lambda s: (s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top))
    if not out:
        raise kit.CheckError(f"no routed Metal2 wire of {least * top.layout().dbu:g} um or more in the top cell")
    return out


def wire_at(ly, top, m2, x, y):
    """The one Metal2 shape of the top cell at (x, y) um, a wire; else a message why not."""
    import klayout.db as db
    p = db.Point(round(x / ly.dbu), round(y / ly.dbu))
    hit = [s for s in top.shapes(m2).each() if (s.is_path() or s.is_box() or s.is_polygon()) and s.polygon.inside(p)]
    if len(hit) != 1:
        return None, (f"{len(hit) or 'no'} Metal2 shape{'s' if len(hit) > 1 else ''} of {DESIGN} at ({x:g}, {y:g}) um"
                      " (want one wire)")
    least = wire_least(ly)
    if not is_wire(hit[0], least):
        return None, (f"the Metal2 shape {hit[0].bbox()} at ({x:g}, {y:g}) um is shorter than {least * ly.dbu:g} um"
                      " (not a routed wire)")
    return hit[0], None


def beside(s, gap):
    """The copy of wire s placed gap beside it (to the right of a vertical wire, above a
    horizontal one)."""
    import klayout.db as db
    b = s.bbox()
    shift = db.Vector(b.width() + gap, 0) if b.height() >= b.width() else db.Vector(0, b.height() + gap)
    return s.polygon.moved(shift)


def damage(gds, out, kind, x, y):
    """Damage a copy of gds at the wire at (x, y) um: (what, None), or (None, why it does not apply)."""
    import klayout.db as db
    ly, top = kit.read_layout(gds, DESIGN)
    m2 = ly.layer(*kit.kit_layers()["Metal2.drawing"])
    s, why = wire_at(ly, top, m2, x, y)
    if s is None:
        return None, why
    b = s.bbox()
    if kind == "spacing":
        gap = round(kit.rule_um("Mn_b") * 1000) // 2
        copy = beside(s, gap)
        rest = db.Region([o.polygon for o in top.shapes(m2).each() if o != s])
        if not rest.interacting(db.Region(copy)).is_empty():
            return None, f"a copy of Metal2 {b} {gap / 1000:.3f} um beside it would touch another Metal2 shape"
        top.shapes(m2).insert(copy)
        what = f"copy of Metal2 {b} placed {gap / 1000:.3f} um beside it"
    else:
        top.shapes(m2).erase(s)
        what = f"Metal2 {b} deleted"
    tmp = out[:-len(".gds")] + ".tmp.gds"
    ly.write(tmp)
    os.replace(tmp, out)
    return what, None


def pick(gds, out):
    """For each kind, a wire chosen by the seeded generator, named by a point inside it and
    inside no other Metal2 shape of the top cell."""
    import klayout.db as db
    ly, top = kit.read_layout(gds, DESIGN)
    m2 = ly.layer(*kit.kit_layers()["Metal2.drawing"])
    ws = wires(top, m2)
    rng = random.Random(PICK_SEED)
    rows = ["# The block's damage cases (flow/damage.py, whose docstring says what each kind does): kind",
            f"# and a point X Y (um) on the routed Metal2 wire of {DESIGN} it damages.",
            f"# Picked by flow/damage.py --pick (seed {PICK_SEED}); pick again or edit when the block changes."]
    for kind in KINDS:
        s = rng.choice(ws)
        rest = db.Region([o.polygon for o in top.shapes(m2).each() if o != s])
        p = kit.inner_point(db.Region(s.polygon) - rest)
        if p is None:
            raise kit.CheckError(f"{gds}: the Metal2 wire {s.bbox()} lies inside other Metal2 shapes")
        rows.append(f"{kind}\t{p.x * ly.dbu:.3f}\t{p.y * ly.dbu:.3f}")
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(rows) + "\n")
    os.replace(out + ".tmp", out)
    print(f"block damage: {len(KINDS)} cases picked (seed {PICK_SEED}) into {kit.shown(out)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--result", required=True)
    ap.add_argument("--work")
    ap.add_argument("--cases", default=CASES, help="the case file (default tests/cases/damage/block.tsv)")
    ap.add_argument("--apply-only", action="store_true", help="damage the copies as the rows say, run no sign-off")
    ap.add_argument("--pick", metavar="OUT", help="write a freshly picked case file to OUT and stop")
    a = ap.parse_args()
    gds = os.path.join(a.result, "6_final.gds")
    try:
        if a.pick:
            pick(gds, a.pick)
            return
        if not a.work:
            raise kit.CheckError("--work is required (unless --pick)")
        cases = read_cases(a.cases)
        d = os.path.join(a.work, "damage")
        os.makedirs(d, exist_ok=True)
        # Every row is applied first: a stale row stops before any sign-off runs.
        runs = []
        for where, kind, x, y in cases:
            path = os.path.join(d, f"{kind}_{where.rsplit(':', 1)[1]}.gds")
            what, why = damage(gds, path, kind, x, y)
            if why:
                raise kit.CheckError(f"{where}: {why}")
            runs.append((where, kind, path, what))
    except (kit.CheckError, OSError) as e:
        kit.die(str(e))
    if a.apply_only:
        for where, kind, path, what in runs:
            print(f"damage {kind}: {what} ({where}) applied")
        print(f"block damage: {len(runs)} cases applied, no sign-off run")
        return
    passed = failed = 0
    for where, kind, path, what in runs:
        check, expect = KINDS[kind]
        p = subprocess.run([sys.executable, os.path.join(HERE, "signoff.py"), "--result", a.result, "--work", d,
                            "--gds", path, "--only", check],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        line = next((l for l in p.stdout.splitlines() if l.startswith(f"block {check}:")), p.stdout.strip()[-200:])
        ok = p.returncode == 1 and expect in line
        passed += ok
        failed += not ok
        print(f"damage {kind}: {what} ({where}) -> {line} -> "
              f"{'caught' if ok else 'MISSED (exit ' + str(p.returncode) + ')'}", flush=True)
    print(f"block damage: {passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
