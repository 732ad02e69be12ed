#include "cells/assembly.hpp"

#include <cmath>
#include <map>
#include <stdexcept>

namespace cells {

using geom::Layer;
using geom::Rect;

void add_boundaries(gds::Structure& s, const tech::Kit& kit, const std::string& kit_layer, const std::vector<Rect>& rs) {
  tech::LayerNum ln = kit.layer(kit_layer);
  for (const auto& poly : geom::merge(rs)) {
    gds::Boundary b;
    b.layer = ln.layer;
    b.datatype = ln.datatype;
    for (const auto& [x, y] : poly) b.pts.push_back({x, y});
    s.boundaries.push_back(b);
  }
}

gds::Structure to_structure(const CellGeom& c, const tech::Kit& kit) {
  gds::Structure s;
  s.name = c.name;
  auto emit = [&](const std::string& kit_layer, const std::vector<Rect>& rs) { add_boundaries(s, kit, kit_layer, rs); };
  for (int li = 0; li < static_cast<int>(Layer::Count); ++li) {
    Layer l = static_cast<Layer>(li);
    std::vector<Rect> rs;
    for (const auto& sh : c.shapes)
      if (sh.layer == l) rs.push_back(sh.r);
    if (!rs.empty()) emit(geom::kit_name(l), rs);
  }
  // Pin shapes: all Metal1 of each port net, on the kit's Metal1 pin purpose.
  for (const auto& p : c.pins) {
    int id = -1;
    for (size_t i = 0; i < c.nets.size(); ++i)
      if (c.nets[i] == p) id = static_cast<int>(i);
    std::vector<Rect> rs;
    for (const auto& sh : c.shapes)
      if (sh.layer == Layer::Metal1 && sh.net == id) rs.push_back(sh.r);
    emit(geom::pin_name(Layer::Metal1), rs);
  }
  for (const auto& lb : c.labels) {
    tech::LayerNum ln = kit.layer(geom::text_name(lb.layer));
    s.texts.push_back({ln.layer, ln.datatype, {lb.x, lb.y}, lb.text});
  }
  return s;
}

namespace {
// Place cell `name` (width w, cell_rows high) with its lower-left corner at x in row r;
// odd rows are flipped about the x axis (MX); `my` mirrors the cell about the y axis.
void place(gds::Structure& top, const std::string& name, Coord x, Coord w, int r, const tech::Row& row, bool my, int cell_rows) {
  gds::SRef ref;
  ref.cell = name;
  bool fx = r % 2 == 1;
  Coord y0 = r * row.height, h = cell_rows * row.height;
  ref.mirror_x = fx != my;  // MY = mirror about x, then rotate 180
  ref.angle = my ? 180 : 0;
  ref.at = {my ? x + w : x, fx ? y0 + h : y0};
  top.refs.push_back(ref);
}
}  // namespace

gds::Structure context(const CellGeom& c, const CellGeom& tap, const CellGeom& probe, const tech::Row& row,
                       std::vector<std::string>& instances) {
  gds::Structure top;
  top.name = c.name + "_ctx";
  std::vector<const CellGeom*> seq;
  if (c.devices > 0) seq = {&tap, &c, &tap};
  else if (c.name == tap.name) seq = {&probe, &c, &probe};
  else seq = {&tap, &probe, &c, &probe, &tap};
  Coord x = 0;
  for (const CellGeom* g : seq) {
    place(top, g->name, x, g->width, 0, row, false, g->rows);
    instances.push_back(g->name);
    // A tap beside a multi-row cell is repeated on every row it spans.
    for (int r = 1; r < c.rows && g == &tap; ++r) {
      place(top, g->name, x, g->width, r, row, false, 1);
      instances.push_back(g->name);
    }
    x += g->width;
  }
  return top;
}

gds::Structure abut_array(const std::vector<const CellGeom*>& cells, const CellGeom& tap, const tech::Row& row) {
  gds::Structure top;
  top.name = "abut_array";
  Coord limit = static_cast<Coord>(std::llround(row.tap_spacing_um * 1000.0));
  // One or two rows being filled left to right, with a tap on every row of the group at
  // the start, at the end, and wherever the next cell would make the run longer than the
  // tap spacing.
  struct Group {
    gds::Structure& top;
    const CellGeom& tap;
    const tech::Row& row;
    Coord limit;
    int r0, rows;
    Coord x = 0, run = 0;
    void taps() {
      for (int k = 0; k < rows; ++k) place(top, tap.name, x, tap.width, r0 + k, row, false, 1);
      x += tap.width;
      run = 0;
    }
    // Put `c` (and, for a single-height c in a two-row group, a copy on the second row).
    void put(const CellGeom* c, bool my) {
      if (run + c->width > limit) taps();
      for (int k = 0; k < rows; k += c->rows) place(top, c->name, x, c->width, r0 + k, row, my, c->rows);
      x += c->width;
      run += c->width;
    }
  };
  int r = 0;
  std::vector<const CellGeom*> singles, doubles;
  for (const CellGeom* c : cells) (c->rows == 1 ? singles : doubles).push_back(c);
  auto fill_row = [&](const CellGeom* a, int r0, int rows) {
    Group g{top, tap, row, limit, r0, rows};
    g.taps();
    for (const CellGeom* b : cells) {
      if (b->rows > rows) continue;
      g.put(a, false);
      g.put(b, false);
      g.put(a, true);
      g.put(b, true);
    }
    g.put(a, false);
    g.taps();
  };
  for (const CellGeom* a : singles) fill_row(a, r++, 1);
  if (r % 2) fill_row(singles.front(), r++, 1);  // double-height cells start on an unflipped row
  for (const CellGeom* a : doubles) {
    fill_row(a, r, 2);
    r += 2;
  }
  return top;
}

}  // namespace cells
