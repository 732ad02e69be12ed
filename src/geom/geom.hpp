// Geometry: rectangles with nets, and per-layer merging through Boost.Polygon.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "tech/tech.hpp"

namespace geom {

using tech::Coord;

// The drawn layers of the library, by the kit's names (tech::Kit maps them to GDS numbers).
enum class Layer { Activ, GatPoly, ThickGateOx, NWell, pSD, Cont, Metal1, Via1, Metal2, PrBoundary, Count };
const char* kit_name(Layer l);          // e.g. "Activ.drawing"
const char* pin_name(Layer l);          // "Metal1.pin" for Metal1 ... (throws for non-metal)
const char* text_name(Layer l);         // "Metal1.text" ...

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord w() const { return x1 - x0; }
  Coord h() const { return y1 - y0; }
  bool valid() const { return x1 > x0 && y1 > y0; }
  Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
  Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
  Rect mirrored_y(Coord axis) const { return {x0, 2 * axis - y1, x1, 2 * axis - y0}; }
  bool contains(Coord x, Coord y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
};

// Overlap with positive area.
bool overlaps(const Rect& a, const Rect& b);
// Overlap or touch (shared edge or point): electrical contact for same-layer shapes.
bool touches(const Rect& a, const Rect& b);
// Euclidean distance between two rectangles (0 when they touch or overlap).
double distance(const Rect& a, const Rect& b);
Rect bounding(const Rect& a, const Rect& b);

struct Shape {
  Layer layer;
  Rect r;
  int net = -1;  // index into the cell's net names; -1: no net (wells, implants)
};

struct Label {
  Layer layer;  // metal the label names
  Coord x = 0, y = 0;
  std::string text;
};

// Merge rectangles of one layer into non-overlapping polygons (keyholed, no holes), as point lists.
std::vector<std::vector<std::pair<Coord, Coord>>> merge(const std::vector<Rect>& rects);
// Morphological closing by d (fill notches and gaps narrower than 2d), result as rectangles.
std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord d);
// Area of the union of rectangles, per connected piece.
std::vector<double> piece_areas_um2(const std::vector<Rect>& rects);

// Diagonal jogs: two same-net shapes on layer l that overlap by less than the width w both
// along x and along y (their joint is narrower than w). One of the two is stretched along y
// (or x) until they share w, where the stretched shape stays within x_lo..x_hi and keeps
// `space` from every other net's shape on l in `shapes` (and in `others`, when given).
void widen_jogs(std::vector<Shape>& shapes, Layer l, Coord w, Coord space, Coord x_lo, Coord x_hi, const std::vector<Shape>* others);

}  // namespace geom
