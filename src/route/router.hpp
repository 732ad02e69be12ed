// In-cell router: shortest paths on a grid of Metal1 (both directions) and Metal2
// (vertical) nodes joined by Via1, with negotiated congestion (PathFinder): each round
// routes the nets, letting a net cross other nets' wires at a price; places fought over get
// dearer every round until no two nets conflict. Every wire, pad and via is checked
// geometrically (Euclidean spacing) against fixed shapes and other nets, so the result
// needs no grid pitch assumptions. Deterministic: no random choices.
//
// Speed: the geometry is resolved once per route() call. Each grid element (a Metal1 or
// Metal2 wire between neighbouring nodes, or a via) gets its shapes and its legality
// against the fixed shapes (free, forbidden, or allowed for one net only); the elements it
// conflicts with are worked out when a net first takes it. Taking or leaving an element
// updates, on each element in conflict with it, the nets nearby, so the price of a step is
// a look-up. Paths are found by A* (Manhattan distance to the nearest unjoined terminal
// group, a lower bound of every step's cost) on flat arrays reused between searches. After
// the first round only the nets still in conflict are ripped up and routed again; the
// present price multiplies length plus history, so a place fought over for rounds ends up
// dearer than a detour and the rounds converge.
//
// Net pairs (add_pair): two nets that must keep a minimum distance between every shape of
// the one and every shape of the other, on any layer, measured in the plane (a Metal1 wire
// of one over a Metal2 wire of the other is distance 0). A fixed shape of one net forbids
// the other net every element within the minimum (hard: never priced, never relaxed); two
// routed elements of a pair within the minimum are a conflict, negotiated like a spacing
// conflict, and route() returns only when none is left (else it throws).
#pragma once
#include <cstdint>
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
  // Price of a Metal1 step along y per nm (Metal1's x steps cost 1); at least 1, so that the
  // A* distance (x + y, both at 1) stays a lower bound.
  Coord m1y_cost_num = 1, m1y_cost_den = 1;
  bool via_yx = false;  // also Via1 with its Metal1 pad turned along y (for vertical Metal1 pins)
};

// The widths, spaces and Via1 enclosures of Params from the kit's files: Metal1 M1.a/M1.b,
// Metal2 Mn.a/Mn.b, Via1 V1.a/V1.b, Metal1 enclosure V1.c1 (end) and V1.c (side) from the
// rule deck; Metal2's from the tech LEF's Via1 ENCLOSURE ABOVE. Regions and prices are the
// caller's.
Params kit_params(const tech::Kit& kit);

struct Net {
  int id = -1;
  std::string name;
  std::vector<std::vector<Rect>> terminals;  // each group: Metal1 rects already connected
  // Optional, by the same group index: Metal2 rects of the group (a cell pin's own Metal2),
  // where the net may join on Metal2.
  std::vector<std::vector<Rect>> terminals_m2 = {};
};

// What one route() call did (for tests and the generator's timing report).
struct Stats {
  int rounds = 0;        // negotiation rounds until no conflict was left
  long searches = 0;     // A* searches (one per terminal group joined)
  long expansions = 0;   // nodes taken off the A* queue, all searches
  long first_round_searches = 0, first_round_expansions = 0;
  int grid_x = 0, grid_y = 0;
  long conflicts = 0;        // conflict entries worked out (elements some net took)
  long pair_forbidden = 0;   // (element, net) pairs forbidden by a fixed shape of a partner net
  double prepare_ms = 0, negotiate_ms = 0;
};

class Router {
 public:
  Router(Params p, std::vector<Coord> xs, std::vector<Coord> ys);
  // Fixed shapes (any layer; Metal1, Metal2, Via1 are obstacles for other nets).
  void add_fixed(const Shape& s);
  // No Via1 of net `net` (a Net::id) may overlap r.
  void forbid_via(int net, const Rect& r);
  // Nets a and b (Net::id) keep at least `min` apart on every shape (see the header).
  void add_pair(int a, int b, Coord min);
  // Names of net ids (index = id), for error messages about fixed shapes' nets.
  void name_nets(std::vector<std::string> names);
  // Route all nets; returns the new shapes. Throws std::runtime_error naming a conflict
  // left after the last round, or a net whose terminal no path reaches, with what blocks
  // the places around that terminal (other nets' shapes, the pair minimum to a net).
  std::vector<Shape> route(const std::vector<Net>& nets, int rounds = 400);
  const Stats& stats() const { return stats_; }

 private:
  // Grid: node i = (z * NY + y) * NX + x; element e = i * 4 + dir (0 = +x on Metal1,
  // 1 = +y on the node's layer, 2 = Via1 up from a Metal1 node, 3 = the same Via1 with its
  // Metal1 pad along y, only with Params::via_yx).
  // Uniform bins of rectangles for neighbourhood queries.
  struct Bins {
    Coord x0 = 0, y0 = 0, size = 1;
    int nx = 1, ny = 1;
    std::vector<std::vector<int>> cells;
    void init(const Rect& area, Coord bin);
    void add(const Rect& r, int id);
    template <class F>
    void query(const Rect& r, F&& f) const;
  };
  void prepare();
  int fixed_verdict(const Shape& s) const;  // -1 any net, -2 none, k only the net of id k
  void element_shapes(int e, Shape* out, int& n) const;
  Rect wire(Layer l, Coord xa, Coord ya, Coord xb, Coord yb) const;
  const std::vector<int>& conflicts(int e);
  bool pair_near(int e, int j, Coord min) const;  // e within min of an element net j took
  std::string blockers(int k, const std::vector<std::pair<int, int>>& terms, int group) const;
  double cost(int e, int k, int fights) const;  // fights: conflicts of the path with itself
  // -1 when every group joined, else a terminal group that no path reached.
  int route_one(int k, const Net& net, const std::vector<std::pair<int, int>>& terms);
  void occupy(int e, int k);
  void release(int k);

  Params p_;
  std::vector<Coord> xs_, ys_;
  std::vector<Shape> fixed_;
  std::vector<std::pair<int, Rect>> via_blocks_;
  std::vector<std::pair<int, int>> blocked_;  // (via element, net id) pairs from forbid_via
  struct Pair {
    int a, b;
    Coord min;
  };
  std::vector<Pair> pairs_;
  std::vector<std::string> names_;
  std::vector<char> m2_terms_;  // by net index: the net has Metal2 terminals (A* adds no via to reach one)
  Coord pair_max_ = 0;                          // largest pair minimum
  std::vector<std::vector<int>> pforbid_;       // per element: net ids a fixed partner shape forbids
  std::vector<std::vector<std::pair<int, Coord>>> partners_;  // by net index: (partner index, min)
  std::vector<Bins> pbins_;  // by net index: elements a net of a pair has taken
  Bins fixed_bins_;
  Stats stats_;

  int NX = 0, NY = 0, N = 0, E = 0;
  // Per element (flat arrays, filled by prepare()).
  std::vector<Shape> eshape_;         // 3 slots per element
  std::vector<uint8_t> nshape_;       // shapes used of the 3 (0: no such element)
  std::vector<int> legal_;            // -1 any net, -2 none, k >= 0 only the net of id k
  std::vector<double> len_;           // base cost (length, Metal2 weight, via cost)
  std::vector<Rect> ebox_;            // bounding box of the element's shapes
  std::vector<uint8_t> emask_;        // layers of its shapes (1 Metal1, 2 Metal2, 4 Via1)
  std::vector<std::vector<int>> conf_;  // conflicting elements, (o << 1) | same-net flag (lazy)
  std::vector<char> conf_done_;
  // Negotiation state, nets by their index into route()'s vector: for each element, the
  // nets using an element in conflict with it (with a count of such elements), the nets
  // with a via too close to it (same-net Via1 space), and the net that last took it.
  std::vector<std::vector<std::pair<int, int>>> near_, near_self_;
  std::vector<int> owned_;
  std::vector<std::vector<int>> routes_;  // elements of each net
  std::vector<double> hist_;
  // What a price needs of an element, packed together (the search reads it for every step):
  // length plus history, legality, and whether near_ / near_self_ / blocked_ hold anything.
  struct Hot {
    double base = 0;
    int legal = -2;
    uint8_t near = 0, near_self = 0, blocked = 0, pforbid = 0;
  };
  std::vector<Hot> hot_;
  double pres_ = 0;
  std::vector<int> net_id_;  // index -> Net::id
  // Search scratch, reused: stamps avoid clearing per search.
  std::vector<Coord> nodex_, nodey_;  // node coordinates
  std::vector<double> dist_;
  std::vector<int> dstamp_, prev_, prev_e_, lastvia_, tree_, group_, gstamp_;
  int dst_ = 0, tst_ = 0, gst_ = 0;
  struct QE {
    double f, g;
    int i;
  };
  std::vector<QE> heap_;
};

}  // namespace route
