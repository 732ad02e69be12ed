// In-cell router: shortest paths on a grid of Metal1 (both directions) and Metal2
// (vertical) nodes joined by Via1, with negotiated congestion (PathFinder): each round
// routes every net, letting it cross other nets' wires at a price; places fought over get
// dearer every round until no two nets conflict. Every wire, pad and via is checked
// geometrically (Euclidean spacing) against fixed shapes and other nets, so the result
// needs no grid pitch assumptions. Deterministic: no random choices.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace route {

using geom::Layer;
using geom::Rect;
using geom::Shape;
using tech::Coord;

struct Params {
  Coord m1_w = 0, m1_s = 0, m2_w = 0, m2_s = 0;
  Coord via = 0, via_s = 0;              // Via1 cut and cut space
  Coord via_m1_end = 0, via_m1_side = 0;  // Metal1 enclosure of Via1: end (along x), side (along y)
  Coord via_m2_end = 0, via_m2_side = 0;  // Metal2 enclosure of Via1: end (along y), side (along x)
  Rect m1_region, m2_region;                // metal must stay inside these
  Coord via_cost = 0, m2_cost_num = 3, m2_cost_den = 1, turn_cost = 0;
};

struct Net {
  int id = -1;
  std::string name;
  std::vector<std::vector<Rect>> terminals;  // each group: Metal1 rects already connected
};

class Router {
 public:
  Router(Params p, std::vector<Coord> xs, std::vector<Coord> ys);
  // Fixed shapes (any layer; Metal1, Metal2, Via1 are obstacles for other nets).
  void add_fixed(const Shape& s);
  // Route all nets; returns the new shapes. Throws std::runtime_error naming a conflict
  // left after the last round, or a terminal that no path reaches.
  std::vector<Shape> route(const std::vector<Net>& nets, int rounds = 400);

 private:
  struct Routed {
    Shape shape;
    int element;  // grid element that laid it down
  };
  std::vector<Shape> element_shapes(int e, int net) const;
  bool clash(const Shape& a, const Shape& b) const;
  bool fixed_ok(const Shape& s) const;
  bool route_one(const Net& net, const std::vector<std::vector<Routed>>& others, double pres, const std::vector<double>& hist,
                 std::vector<Routed>& out);
  Rect wire(Layer l, Coord xa, Coord ya, Coord xb, Coord yb) const;

  Params p_;
  std::vector<Coord> xs_, ys_;
  std::vector<Shape> fixed_;
};

}  // namespace route
