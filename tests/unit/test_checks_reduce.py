#!/usr/bin/env python3
"""The least, greatest and closest choices of checks/ (pair spacing, the damage suite's spacing
move, the slice report's router benchmark) and the CI time's verdict, on made-up inputs: each
reduction on unequal inputs in both orders, each limit one step past and one step inside.

    python3 tests/unit/test_checks_reduce.py [CASE ...]

Cases (all by default):
  pair_cell   checks/pair_spacing.py cell_verdict: the least margin (distance less minimum)
              of three pairs in both orders; a cross line (no minimum) is not a pair
  pair_slice  slice_verdict: the same for a slice's pairs (the "least margin" of reports/slice.md)
  all_shapes  all_shapes: the least per-layer distance, layers without both nets left out
  seg         seg_dist: the least of the four end-to-edge distances, both edges in both roles
  pt_seg      _pt_seg: the nearest point of an edge clamped to the edge (inside, beyond each end)
  near        _near_point: the point of an edge nearest to another edge (the "closest point"
              of reports/slice.md), the candidates in both orders
  box         _box_gap: the gap between bounding boxes, apart in x, in y, diagonal, overlapping
  poly        _poly_dist and region_dist: the least distance over the edges of polygons whose
              edge pairs differ, both orders
  plane       plane_dist: the least distance over several polygons, both orders, with the point;
              the polygon pair of least bounding-box gap is not the closest one
  pair_min    pair_below: a distance one manufacturing grid step (0.005 um) below a pair's
              minimum fails, at and one step above it passes
  spacing     checks/damage.py spacing_moved: the least separation of a moved Metal1 shape from
              two neighbours at unequal distances, both orders
  bench       checks/slice_report.py bench_line: median, min and max of the router's times in
              every order
  ci_time     checks/ci_time.py verdict: the limit of tech/spec.tsv ci.minutes met at the limit
              and one second inside, OVER one second past
Exit 0 if all pass, 1 otherwise.
"""
import itertools
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import kit  # noqa: E402
sys.path.append(os.path.join(ROOT, "tests"))
import named  # noqa: E402
from named import expect, orders  # noqa: E402





def case_pair_cell():
    import pair_spacing as P
    # (a, b, min, half a, half b, drain, all shapes, problem, distance name, note)
    rows = [("A", "B", 2.0, "L", "R", 2.5, 1.0, "", "drains", ""),
            ("C", "D", 2.0, "L", "R", 2.2, 1.0, "", "drains", ""),
            ("E", "F", 1.0, "L", "R", 3.0, 1.0, "", "drains", ""),
            ("P", "Q", None, "L", "R", 0.1, None, "", "cross", "1 devices")]
    for rs in orders(rows):
        line = P.cell_verdict("hvx", rs)
        expect("least margin 0.200 um" in line and "3 pairs" in line, f"cell_verdict, rows {[r[0] for r in rs]}: {line}")
    bad = [r if r[0] != "C" else r[:7] + ("C and D drains 1.995 um apart, below 2",) + r[8:] for r in rows]
    expect(P.cell_verdict("hvx", bad).startswith("pairs hvx: FAIL: C and D"), "cell_verdict fails a pair with a problem")


def case_pair_slice():
    import pair_spacing as P
    rows = [("CKA", "CKB", 2.0, 2.141, "x", ""), ("Q0", "Q1", 2.0, 2.0, "x", ""), ("S1", "S2", 1.0, 1.5, "x", "")]
    for rs in orders(rows):
        line = P.slice_verdict("hvs", rs)
        expect("least margin 0.000 um" in line, f"slice_verdict, rows {[r[0] for r in rs]}: {line}")
    rows = [("CKA", "CKB", 2.0, 2.141, "x", ""), ("S1", "S2", 1.0, 1.5, "x", "")]
    for rs in orders(rows):
        line = P.slice_verdict("hvs", rs)
        expect("least margin 0.141 um" in line, f"slice_verdict, rows {[r[0] for r in rs]}: {line}")


def case_all_shapes():
    import pair_spacing as P
    for ds in orders([None, 300, 100, 200, None]):
        got = P.all_shapes(ds, 0.001)
        expect(abs(got - 0.1) < 1e-12, f"all_shapes {ds}: {got}")
    expect(P.all_shapes([None, None], 0.001) is None, "all_shapes without a shared layer: None")


def edge(x1, y1, x2, y2):
    import klayout.db as db
    return db.Edge(db.Point(x1, y1), db.Point(x2, y2))


def case_seg():
    import pair_spacing as P
    a, b = edge(0, 0, 0, 100), edge(10, 50, 40, 90)     # b.p1 10 from a; the rest farther
    for x, y in ((a, b), (b, a), (edge(0, 100, 0, 0), b), (a, edge(40, 90, 10, 50))):
        got = P.seg_dist(x, y)
        expect(abs(got - 10) < 1e-9, f"seg_dist {x} {y}: {got}")


def case_pt_seg():
    import klayout.db as db
    import pair_spacing as P
    e = edge(0, 0, 100, 0)
    for p, want in ((db.Point(50, 10), 10.0), (db.Point(-30, 40), 50.0), (db.Point(160, 80), 100.0)):
        for ee in (e, edge(100, 0, 0, 0)):
            got = P._pt_seg(p, ee)
            expect(abs(got - want) < 1e-9, f"_pt_seg {p} {ee}: {got} (want {want})")


def case_near():
    import pair_spacing as P
    # the point of a nearest to b: (0, 50), the foot of b.p1; a's ends and b.p2's foot are farther
    a, b = edge(0, 0, 0, 100), edge(10, 50, 40, 90)
    for x, y in ((a, b), (edge(0, 100, 0, 0), b), (a, edge(40, 90, 10, 50)), (edge(0, 100, 0, 0), edge(40, 90, 10, 50))):
        p = P._near_point(x, y)
        expect((p.x, p.y) == (0, 50), f"_near_point {x} {y}: ({p.x}, {p.y})")
    # an end of a nearest: (0, 100) to b2
    b2 = edge(30, 130, 60, 110)
    for x in (a, edge(0, 100, 0, 0)):
        p = P._near_point(x, b2)
        expect((p.x, p.y) == (0, 100), f"_near_point {x} {b2}: ({p.x}, {p.y})")


def case_box():
    import klayout.db as db
    import pair_spacing as P
    for a, b, want in ((db.Box(0, 0, 10, 10), db.Box(20, 0, 30, 10), 10.0),
                       (db.Box(0, 0, 10, 10), db.Box(0, 25, 10, 30), 15.0),
                       (db.Box(0, 0, 10, 10), db.Box(13, 14, 20, 20), 5.0),
                       (db.Box(0, 0, 10, 10), db.Box(5, 5, 20, 20), 0.0)):
        for x, y in ((a, b), (b, a)):
            got = P._box_gap(x, y)
            expect(abs(got - want) < 1e-9, f"_box_gap {x} {y}: {got} (want {want})")


def case_poly():
    import klayout.db as db
    import pair_spacing as P
    a = db.Polygon(db.Box(0, 0, 100, 100))
    b = db.Polygon([db.Point(130, 0), db.Point(300, 0), db.Point(300, 200), db.Point(160, 200)])  # 30 at the bottom
    for x, y in ((a, b), (b, a)):
        d, at = P._poly_dist(x, y)
        expect(abs(d - 30) < 1e-9, f"_poly_dist {x.bbox()} {y.bbox()}: {d}")
        d = P.region_dist(db.Region(x), db.Region(y))
        expect(abs(d - 30) < 1e-9, f"region_dist {x.bbox()} {y.bbox()}: {d}")
    d, at = P._poly_dist(a, b)
    expect((at.x, at.y) == (100, 0), f"_poly_dist: the point of a where 30 is reached: ({at.x}, {at.y})")


def case_plane():
    import klayout.db as db
    import pair_spacing as P
    near, far = db.Box(0, 0, 100, 100), db.Box(0, 500, 100, 600)
    other = [db.Box(140, 0, 200, 100), db.Box(100, 650, 200, 700)]   # 40 from near; 50 (diagonal) from far
    for pa in itertools.permutations([near, far]):
        for pb in itertools.permutations(other):
            ra, rb = db.Region(), db.Region()
            for bx in pa:
                ra.insert(bx)
            for bx in pb:
                rb.insert(bx)
            d, at = P.plane_dist(ra, rb, where=True)
            expect(abs(d - 40) < 1e-9 and at.x == 100, f"plane_dist {pa} {pb}: {d} at ({at.x}, {at.y})")
            expect(abs(P.plane_dist(rb, ra) - 40) < 1e-9, "plane_dist, regions exchanged")
    # the pair of least bounding-box gap is not the closest: a triangle whose box overlaps B1's
    # (gap 0, distance 20/sqrt(2)) and a box B2 10 above the triangle's corner (gap 10, distance 10)
    tri = db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(0, 100)])
    b1, b2 = db.Box(60, 60, 100, 100), db.Box(0, 110, 10, 120)
    for pb in itertools.permutations([b1, b2]):
        rb = db.Region()
        for bx in pb:
            rb.insert(bx)
        d = P.plane_dist(db.Region(tri), rb)
        expect(abs(d - 10) < 1e-9, f"plane_dist, triangle against {pb}: {d} (want 10)")


def case_pair_min():
    import pair_spacing as P
    grid = 0.005      # the kit's manufacturing grid (um), the step of a measured distance
    for mn in (2.0, 1.0):
        expect(P.pair_below(mn - grid, mn), f"pair_below: {mn - grid:.3f} against {mn}: below")
        expect(not P.pair_below(mn, mn), f"pair_below: {mn:.3f} against {mn}: not below")
        expect(not P.pair_below(mn + grid, mn), f"pair_below: {mn + grid:.3f} against {mn}: not below")


def case_spacing():
    import klayout.db as db
    import damage
    for near, far in ((250, 300), (300, 250)):
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("TOP")
        m1 = ly.layer(8, 0)
        s = c.shapes(m1).insert(db.Box(0, 0, 100, 1000))
        c.shapes(m1).insert(db.Box(near, 0, near + 100, 400))
        c.shapes(m1).insert(db.Box(far, 500, far + 100, 1000))
        got = damage.spacing_moved(c, m1, s, 100, 180)
        expect(got == 50, f"spacing_moved, neighbours at {near} and {far}: {got} (want 50)")


def case_bench():
    import slice_report
    for ms in itertools.permutations([300.0, 100.0, 200.0, 400.0]):
        line = slice_report.bench_line("hvs", list(ms))
        expect("median 300 ms, min 100, max 400 ms" in line, f"bench_line {ms}: {line}")
    for ms in itertools.permutations([3.0, 1.0, 2.0]):
        line = slice_report.bench_line("hvs", list(ms))
        expect("median 2 ms, min 1, max 3 ms" in line, f"bench_line {ms}: {line}")


def case_ci_time():
    import ci_time
    limit = kit.spec("ci.minutes")
    for secs, want in ((limit * 60 - 1, "within"), (limit * 60, "within"), (limit * 60 + 1, "OVER")):
        got = ci_time.verdict(int(secs))
        expect(got == want, f"ci_time.verdict({int(secs)} s) against {limit:g} min: {got} (want {want})")


if __name__ == "__main__":
    named.run("test_checks_reduce", named.of(globals()))
