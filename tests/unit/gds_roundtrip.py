#!/usr/bin/env python3
"""Our GDS writer, read back by klayout.db: units, polygons, text, and the four
placements (R0, MX, MY, R90) must come back exactly."""
import os
import subprocess
import sys
import tempfile

import klayout.db as db

writer = sys.argv[1]
with tempfile.TemporaryDirectory() as d:
    path = os.path.join(d, "sample.gds")
    subprocess.run([writer, path], check=True)
    ly = db.Layout()
    ly.read(path)
assert abs(ly.dbu - 0.001) < 1e-12, ly.dbu
top = ly.cell("top_cell")
leaf = ly.cell("leaf")
assert top is not None and leaf is not None
m1, act, txt = ly.find_layer(8, 0), ly.find_layer(1, 0), ly.find_layer(8, 25)
polys = sorted(str(s.polygon) for s in leaf.shapes(act).each())
assert polys == ["(0,0;0,400;100,400;100,100;300,100;300,0)"], polys
assert [str(s.box) for s in leaf.shapes(m1).each()] == ["(0,0;1000,500)"]
texts = [(s.text.string, s.text.x, s.text.y) for s in leaf.shapes(txt).each()]
assert texts == [("Y", 500, 250)], texts
trans = sorted(str(i.trans) for i in top.each_inst())
want = sorted(["r0 0,0", "m0 5000,2000", "m90 9000,0", "r90 12000,3000"])
assert trans == want, (trans, want)
# Where each placement puts the leaf's Metal1 (1000 x 500 at the origin).
boxes = sorted(str(i.bbox_per_layer(m1)) for i in top.each_inst())
want = sorted(["(0,0;1000,500)", "(5000,1500;6000,2000)", "(8000,0;9000,500)", "(11500,3000;12000,4000)"])
assert boxes == want, (boxes, want)
print("gds round trip: ok")
