#include "route/router.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <stdexcept>

namespace route {

namespace {
// Elements per grid node: 0 Metal1 +x, 1 +y on the node's layer, 2 Via1 up (Metal1 pad
// along x), 3 Via1 up with the Metal1 pad along y (Params::via_yx only). Shapes per element:
// at most 3 (a via's cut and its two pads).
constexpr int kDirs = 4, kSlots = 3;
bool is_via(int e) { return e % kDirs >= 2; }
// Negotiation schedule, chosen by measurement (the fewest A* expansions over the library's
// hardened cells, mirrored and row-swapped variants of them and tests/cases/big): the
// present price of a conflict starts at 4 (the first round already keeps nets apart) and
// doubles each round; each round a place is fought over adds half a via's cost to its
// history.
constexpr double kPresStart = 4.0, kPresGrowth = 2.0, kHistStep = 0.5;

bool inside(const Rect& outer, const Rect& r) {
  return r.x0 >= outer.x0 && r.y0 >= outer.y0 && r.x1 <= outer.x1 && r.y1 <= outer.y1;
}
// Squared Euclidean distance between two rectangles (0 when they touch or overlap), exact.
long long dist2(const Rect& a, const Rect& b) {
  long long dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
  long long dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
  return dx * dx + dy * dy;
}
bool closer(const Rect& a, const Rect& b, Coord s) { return dist2(a, b) < static_cast<long long>(s) * s; }
}  // namespace

// ---------------------------------------------------------------- bins
void Router::Bins::init(const Rect& area, Coord bin) {
  x0 = area.x0;
  y0 = area.y0;
  size = std::max<Coord>(bin, 1);
  nx = static_cast<int>((area.x1 - area.x0) / size) + 1;
  ny = static_cast<int>((area.y1 - area.y0) / size) + 1;
  cells.assign(static_cast<size_t>(nx) * ny, {});
}

void Router::Bins::add(const Rect& r, int id) {
  int a = std::clamp(static_cast<int>((r.x0 - x0) / size), 0, nx - 1), b = std::clamp(static_cast<int>((r.x1 - x0) / size), 0, nx - 1);
  int c = std::clamp(static_cast<int>((r.y0 - y0) / size), 0, ny - 1), d = std::clamp(static_cast<int>((r.y1 - y0) / size), 0, ny - 1);
  for (int y = c; y <= d; ++y)
    for (int x = a; x <= b; ++x) cells[static_cast<size_t>(y) * nx + x].push_back(id);
}

// Calls f(id) for every id whose rectangle may lie within r (an id may come more than once).
template <class F>
void Router::Bins::query(const Rect& r, F&& f) const {
  int a = std::clamp(static_cast<int>((r.x0 - x0) / size), 0, nx - 1), b = std::clamp(static_cast<int>((r.x1 - x0) / size), 0, nx - 1);
  int c = std::clamp(static_cast<int>((r.y0 - y0) / size), 0, ny - 1), d = std::clamp(static_cast<int>((r.y1 - y0) / size), 0, ny - 1);
  for (int y = c; y <= d; ++y)
    for (int x = a; x <= b; ++x)
      for (int id : cells[static_cast<size_t>(y) * nx + x]) f(id);
}

// ---------------------------------------------------------------- grid and geometry
Router::Router(Params p, std::vector<Coord> xs, std::vector<Coord> ys) : p_(p), xs_(std::move(xs)), ys_(std::move(ys)) {
  std::sort(xs_.begin(), xs_.end());
  xs_.erase(std::unique(xs_.begin(), xs_.end()), xs_.end());
  std::sort(ys_.begin(), ys_.end());
  ys_.erase(std::unique(ys_.begin(), ys_.end()), ys_.end());
}

Params kit_params(const tech::Kit& k) {
  Params p;
  p.m1_w = k.rule("M1_a");
  p.m1_s = k.rule("M1_b");
  p.m2_w = k.rule("Mn_a");
  p.m2_s = k.rule("Mn_b");
  p.via = k.rule("V1_a");
  p.via_s = k.rule("V1_b");
  p.via_m1_end = k.rule("V1_c1");
  p.via_m1_side = k.rule("V1_c");
  p.via_m2_end = k.lef_enclosure("Via1", true, true);
  p.via_m2_side = k.lef_enclosure("Via1", true, false);
  return p;
}

void Router::add_fixed(const Shape& s) { fixed_.push_back(s); }

void Router::forbid_via(int net, const Rect& r) { via_blocks_.push_back({net, r}); }

void Router::add_pair(int a, int b, Coord min) {
  if (a == b || min <= 0) throw std::runtime_error("router: a pair needs two different nets and a positive minimum");
  pairs_.push_back({a, b, min});
  pair_max_ = std::max(pair_max_, min);
}

void Router::name_nets(std::vector<std::string> names) { names_ = std::move(names); }

Rect Router::wire(Layer l, Coord xa, Coord ya, Coord xb, Coord yb) const {
  Coord h = (l == Layer::Metal1 ? p_.m1_w : p_.m2_w) / 2;
  return {std::min(xa, xb) - h, std::min(ya, yb) - h, std::max(xa, xb) + h, std::max(ya, yb) + h};
}

// The shapes that using grid element `e` lays down (net left at -1); n = 0 when the
// element does not exist (off the grid edge, Metal2 horizontal, via up from Metal2).
void Router::element_shapes(int e, Shape* out, int& n) const {
  n = 0;
  int i = e / kDirs, dir = e % kDirs;
  int z = i / (NX * NY), rem = i % (NX * NY), y = rem / NX, x = rem % NX;
  if (dir >= 2) {
    if (z != 0 || (dir == 3 && !p_.via_yx)) return;
    // Metal1 runs horizontally into a via (dir 2; dir 3: the Metal1 pad turned, for a
    // vertical Metal1 pin), Metal2 vertically: each pad has its end enclosure along its
    // wire and its side enclosure across it.
    Coord hv = p_.via / 2, cx = xs_[x], cy = ys_[y];
    Coord m2w = std::max(hv + p_.via_m2_side, p_.m2_w / 2);
    Coord m1x = hv + (dir == 2 ? p_.via_m1_end : p_.via_m1_side), m1y = hv + (dir == 2 ? p_.via_m1_side : p_.via_m1_end);
    out[0] = {Layer::Via1, {cx - hv, cy - hv, cx + hv, cy + hv}, -1};
    out[1] = {Layer::Metal1, {cx - m1x, cy - m1y, cx + m1x, cy + m1y}, -1};
    out[2] = {Layer::Metal2, {cx - m2w, cy - hv - p_.via_m2_end, cx + m2w, cy + hv + p_.via_m2_end}, -1};
    n = 3;
    return;
  }
  if (dir == 0 && (z != 0 || x + 1 >= NX)) return;  // Metal2 runs vertically only (the kit's direction)
  if (dir == 1 && y + 1 >= NY) return;
  Layer l = z == 0 ? Layer::Metal1 : Layer::Metal2;
  int x2 = x + (dir == 0), y2 = y + (dir == 1);
  out[0] = {l, wire(l, xs_[x], ys_[y], xs_[x2], ys_[y2]), -1};
  n = 1;
}

// May a shape go here, and for which net? Checks the layer's region and every fixed shape:
// -1 any net, -2 none, k only net k (it touches or nears a fixed shape of net k).
int Router::fixed_verdict(const Shape& s) const {
  if (s.layer == Layer::Metal1 && !inside(p_.m1_region, s.r)) return -2;
  if (s.layer == Layer::Metal2 && !inside(p_.m2_region, s.r)) return -2;
  int v = -1;
  auto only = [&](int net) {
    if (net < 0) v = -2;
    else if (v == -1) v = net;
    else if (v != net) v = -2;
  };
  Coord sp = s.layer == Layer::Via1 ? p_.via_s : s.layer == Layer::Metal1 ? p_.m1_s : p_.m2_s;
  fixed_bins_.query(s.r.grown(sp), [&](int id) {
    const Shape& f = fixed_[id];
    if (f.layer != s.layer || v == -2) return;
    if (s.layer == Layer::Via1) {
      bool same = s.r.x0 == f.r.x0 && s.r.y0 == f.r.y0 && s.r.x1 == f.r.x1 && s.r.y1 == f.r.y1;
      if (same) only(f.net);                    // the same via twice is fine
      else if (closer(s.r, f.r, sp)) v = -2;    // Via1 space holds for one net too, and two
                                                // overlapping cuts would merge into one of the wrong size (V1.a)
    } else if (closer(s.r, f.r, sp)) {
      only(f.net);
    }
  });
  return v;
}

void Router::prepare() {
  NX = static_cast<int>(xs_.size());
  NY = static_cast<int>(ys_.size());
  N = 2 * NX * NY;
  E = kDirs * N;
  stats_ = {};
  stats_.grid_x = NX;
  stats_.grid_y = NY;
  const Coord maxsp = std::max({p_.m1_s, p_.m2_s, p_.via_s});
  // Fixed shapes in bins of a few spacings, so a query touches few bins.
  Rect area = geom::bounding(p_.m1_region, p_.m2_region);
  for (const auto& f : fixed_) area = geom::bounding(area, f.r);
  if (NX && NY) area = geom::bounding(area, {xs_.front(), ys_.front(), xs_.back(), ys_.back()});
  area = area.grown(maxsp + std::max(p_.m1_w, p_.m2_w) + p_.via + p_.via_m1_end + p_.via_m2_end);
  Coord bin = std::max<Coord>(4 * maxsp, 1);
  fixed_bins_.init(area, bin);
  for (size_t i = 0; i < fixed_.size(); ++i)
    if (fixed_[i].layer == Layer::Metal1 || fixed_[i].layer == Layer::Metal2 || fixed_[i].layer == Layer::Via1)
      fixed_bins_.add(fixed_[i].r, static_cast<int>(i));

  eshape_.assign(static_cast<size_t>(E) * kSlots, Shape{Layer::Metal1, {}, -1});
  nshape_.assign(E, 0);
  legal_.assign(E, -2);
  len_.assign(E, 0.0);
  const double unit = static_cast<double>(p_.via_cost);
  const double m2 = static_cast<double>(p_.m2_cost_num) / p_.m2_cost_den;
  const double m1y = static_cast<double>(p_.m1y_cost_num) / p_.m1y_cost_den;
  for (int e = 0; e < E; ++e) {
    int n;
    element_shapes(e, &eshape_[static_cast<size_t>(e) * kSlots], n);
    nshape_[e] = static_cast<uint8_t>(n);
    if (!n) continue;
    int v = -1;
    for (int s = 0; s < n && v != -2; ++s) {
      int w = fixed_verdict(eshape_[static_cast<size_t>(e) * kSlots + s]);
      if (w == -1) continue;
      if (w == -2 || (v >= 0 && v != w)) v = -2;
      else v = w;
    }
    legal_[e] = v;
    int i = e / kDirs, dir = e % kDirs;
    int z = i / (NX * NY), rem = i % (NX * NY), y = rem / NX, x = rem % NX;
    len_[e] = dir >= 2 ? unit : dir == 0 ? static_cast<double>(xs_[x + 1] - xs_[x]) : (z ? m2 : m1y) * static_cast<double>(ys_[y + 1] - ys_[y]);
  }

  hot_.assign(E, Hot{});
  for (int e = 0; e < E; ++e) hot_[e] = {len_[e], legal_[e], 0, 0, 0};
  // Pairs: every element within a pair's minimum of a fixed shape (any layer) of one net
  // is forbidden to the other.
  pforbid_.assign(E, {});
  if (!pairs_.empty()) {
    std::vector<int> pf;
    for (size_t i = 0; i < fixed_.size(); ++i)
      for (const auto& p : pairs_)
        if (fixed_[i].net == p.a || fixed_[i].net == p.b) { pf.push_back(static_cast<int>(i)); break; }
    Bins pb;
    pb.init(area.grown(pair_max_), std::max<Coord>(pair_max_, 1));
    for (int i : pf) pb.add(fixed_[i].r, i);
    for (int e = 0; e < E; ++e) {
      if (!nshape_[e] || legal_[e] == -2) continue;
      for (int s = 0; s < nshape_[e]; ++s) {
        const Rect& r = eshape_[static_cast<size_t>(e) * kSlots + s].r;
        pb.query(r.grown(pair_max_), [&](int id) {
          const Shape& f = fixed_[id];
          for (const auto& p : pairs_) {
            int other = f.net == p.a ? p.b : f.net == p.b ? p.a : -1;
            if (other < 0 || !closer(r, f.r, p.min)) continue;
            auto& v = pforbid_[e];
            if (std::find(v.begin(), v.end(), other) == v.end()) { v.push_back(other); ++stats_.pair_forbidden; }
          }
        });
      }
      if (!pforbid_[e].empty()) hot_[e].pforbid = 1;
    }
  }
  blocked_.clear();
  for (const auto& [net, r] : via_blocks_)
    for (int e = 0; e < E; ++e)
      if (is_via(e) && nshape_[e] && geom::overlaps(eshape_[static_cast<size_t>(e) * kSlots].r, r)) {
        blocked_.push_back({e, net});
        hot_[e].blocked = 1;
      }
  // Conflicts are found per element when a net first takes it (see conflicts()).
  ebox_.assign(E, Rect{});
  emask_.assign(E, 0);
  for (int e = 0; e < E; ++e)
    for (int s = 0; s < nshape_[e]; ++s) {
      const Shape& sh = eshape_[static_cast<size_t>(e) * kSlots + s];
      ebox_[e] = s == 0 ? sh.r : geom::bounding(ebox_[e], sh.r);
      emask_[e] |= sh.layer == Layer::Metal1 ? 1 : sh.layer == Layer::Metal2 ? 2 : 4;
    }
  conf_.assign(E, {});
  conf_done_.assign(E, 0);
  nodex_.resize(N);
  nodey_.resize(N);
  for (int i = 0; i < N; ++i) {
    int rem = i % (NX * NY);
    nodex_[i] = xs_[rem % NX];
    nodey_[i] = ys_[rem / NX];
  }
  dist_.assign(N, 0.0);
  dstamp_.assign(N, 0);
  prev_.assign(N, -1);
  prev_e_.assign(N, -1);
  lastvia_.assign(N, -1);
  tree_.assign(N, 0);
  group_.assign(N, -1);
  gstamp_.assign(N, 0);
  dst_ = tst_ = gst_ = 0;
}

// The usable elements in conflict with e, as (o << 1) | same-net flag, e itself first (an
// element used by two nets is a conflict): shapes of one layer closer than its space (for
// two nets), vias of other elements closer than the cut space or overlapping (for any
// nets: overlapping cuts would merge into a cut of the wrong size).
// Candidates are the elements based on grid nodes near e (every shape lies within `reach`
// of its element's nodes). Worked out on first use: only elements some net takes need it,
// and the relation is symmetric, so a net learns of every conflict through its own elements.
const std::vector<int>& Router::conflicts(int e) {
  std::vector<int>& out = conf_[e];
  if (conf_done_[e]) return out;
  conf_done_[e] = 1;
  const Coord maxsp = std::max({p_.m1_s, p_.m2_s, p_.via_s});
  const Coord hv = p_.via / 2;
  const Coord reach = std::max({p_.m1_w / 2, p_.m2_w / 2, hv + p_.via_m1_end, hv + p_.via_m1_side, hv + p_.via_m2_end,
                                std::max(hv + p_.via_m2_side, p_.m2_w / 2)});
  out.push_back(e << 1);
  Rect q = ebox_[e].grown(maxsp + reach);
  int xa = std::max(0, static_cast<int>(std::lower_bound(xs_.begin(), xs_.end(), q.x0) - xs_.begin()) - 1);
  int xb = static_cast<int>(std::upper_bound(xs_.begin(), xs_.end(), q.x1) - xs_.begin());
  int ya = std::max(0, static_cast<int>(std::lower_bound(ys_.begin(), ys_.end(), q.y0) - ys_.begin()) - 1);
  int yb = static_cast<int>(std::upper_bound(ys_.begin(), ys_.end(), q.y1) - ys_.begin());
  Rect qb = ebox_[e].grown(maxsp);
  // Metal1 and Via1 live on Metal1 nodes' elements; Metal2 on Metal2 nodes' wires and vias.
  const int m = emask_[e];
  for (int z = 0; z < 2; ++z) {
    if (z == 1 && !(m & 2)) break;
    int d0 = z == 1 ? 1 : (m & 5) ? 0 : 2, d1 = z == 1 ? 1 : kDirs - 1;
    for (int y = ya; y < yb; ++y)
      for (int x = xa; x < xb; ++x)
        for (int dir = d0; dir <= d1; ++dir) {
          int o = ((z * NY + y) * NX + x) * kDirs + dir;
          if (o == e || legal_[o] == -2 || !(m & emask_[o]) || !geom::overlaps(qb, ebox_[o])) continue;
          int f = 0;
          for (int s = 0; s < nshape_[e]; ++s)
            for (int t = 0; t < nshape_[o]; ++t) {
              const Shape& a = eshape_[static_cast<size_t>(e) * kSlots + s];
              const Shape& b = eshape_[static_cast<size_t>(o) * kSlots + t];
              if (a.layer != b.layer) continue;
              if (a.layer == Layer::Via1) {
                if (closer(a.r, b.r, p_.via_s)) f |= 3;  // another via (the same one is e): overlapping or too close
              } else if (closer(a.r, b.r, a.layer == Layer::Metal1 ? p_.m1_s : p_.m2_s)) {
                f |= 1;
              }
            }
          if (f) out.push_back((o << 1) | (f >> 1));
        }
  }
  stats_.conflicts += static_cast<long>(out.size());
  return out;
}

// Does element e, taken by a net whose partner net (index j) keeps `min` from it, come
// within min of an element that j has taken? Looked up in j's bins of taken elements.
bool Router::pair_near(int e, int j, Coord min) const {
  const Bins& b = pbins_[j];
  if (b.cells.empty()) return false;
  const long long lim = static_cast<long long>(min) * min;
  bool hit = false;
  b.query(ebox_[e].grown(min), [&](int o) {
    if (hit) return;
    for (int s = 0; s < nshape_[e] && !hit; ++s)
      for (int t = 0; t < nshape_[o] && !hit; ++t)
        hit = dist2(eshape_[static_cast<size_t>(e) * kSlots + s].r, eshape_[static_cast<size_t>(o) * kSlots + t].r) < lim;
  });
  return hit;
}

// ---------------------------------------------------------------- negotiation
namespace {
// Count net k in or out of a list of (net, count); returns the list's new length.
uint8_t bump(std::vector<std::pair<int, int>>& v, int k, int d) {
  auto it = v.begin();
  while (it != v.end() && it->first != k) ++it;
  if (it == v.end()) v.push_back({k, d});
  else if ((it->second += d) == 0) v.erase(it);
  return static_cast<uint8_t>(std::min<size_t>(v.size(), 255));
}
}  // namespace

// Price of element e for net k (index): its length plus its history, times one plus the
// present price for every other net whose wires conflict with it, and for a via of its
// own too close to it (PathFinder: the history multiplies with the present price, so a
// place fought over for rounds ends up dearer than a detour). Negative: forbidden.
double Router::cost(int e, int k, int fights) const {
  const Hot& h = hot_[e];
  const int id = net_id_[k];
  if (h.legal == -2 || (h.legal >= 0 && h.legal != id)) return -1.0;
  if (h.blocked)
    for (const auto& [b, net] : blocked_)
      if (b == e && net == id) return -1.0;
  if (h.near)
    for (const auto& [m, n] : near_[e]) fights += m != k;
  if (h.near_self)
    for (const auto& [m, n] : near_self_[e]) fights += m == k;
  if (h.pforbid)
    for (int net : pforbid_[e])
      if (net == id) return -1.0;
  for (const auto& [j, min] : partners_[k]) fights += pair_near(e, j, min);
  return h.base * (1.0 + fights * pres_);
}

// Net k takes element e: every element in conflict with it learns of the net.
void Router::occupy(int e, int k) {
  if (owned_[e] == k + 1) return;  // already the net's (one net is routed at a time)
  owned_[e] = k + 1;
  routes_[k].push_back(e);
  for (int c : conflicts(e)) {
    int o = c >> 1;
    hot_[o].near = bump(near_[o], k, 1);
    if (c & 1) hot_[o].near_self = bump(near_self_[o], k, 1);
  }
  if (!partners_[k].empty()) pbins_[k].add(ebox_[e], e);
}

void Router::release(int k) {
  for (int e : routes_[k]) {
    if (owned_[e] == k + 1) owned_[e] = 0;
    for (int c : conf_[e]) {
      int o = c >> 1;
      hot_[o].near = bump(near_[o], k, -1);
      if (c & 1) hot_[o].near_self = bump(near_self_[o], k, -1);
    }
  }
  if (!partners_[k].empty())
    for (auto& c : pbins_[k].cells) c.clear();
  routes_[k].clear();
}

// Route net k from nothing (ripping up what it had): join its terminal groups one by one,
// nearest first, by A* from the tree built so far (group 0 and what joined it) to any node
// of a group not yet joined. `terms` lists (node, group).
int Router::route_one(int k, const Net& net, const std::vector<std::pair<int, int>>& terms) {
  release(k);
  const int G = static_cast<int>(net.terminals.size());
  ++gst_;
  ++tst_;
  std::vector<char> joined(G, 0);
  std::vector<std::array<Coord, 4>> box(G, {std::numeric_limits<Coord>::max(), std::numeric_limits<Coord>::max(),
                                            std::numeric_limits<Coord>::min(), std::numeric_limits<Coord>::min()});
  std::vector<int> tree;
  for (auto [node, g] : terms) {
    group_[node] = g;
    gstamp_[node] = gst_;
  }
  for (auto [node, g] : terms) {
    if (group_[node] != g) continue;  // a node in two groups counts for the last
    Coord x = nodex_[node], y = nodey_[node];
    auto& b = box[g];
    b = {std::min(b[0], x), std::min(b[1], y), std::max(b[2], x), std::max(b[3], y)};
    if (g == 0 && tree_[node] != tst_) { tree_[node] = tst_; tree.push_back(node); }
  }
  if (tree.empty()) return 0;
  for (int g = 0; g < G; ++g)
    if (box[g][0] > box[g][2]) return g;  // a group with no reachable node
  joined[0] = 1;
  // Unjoined groups' boxes, compacted as groups join.
  std::vector<std::array<Coord, 4>> open;
  auto refresh = [&]() {
    open.clear();
    for (int g = 0; g < G; ++g)
      if (!joined[g]) open.push_back(box[g]);
  };
  refresh();
  const Coord unit = p_.via_cost;
  auto h = [&](int i) -> double {
    Coord x = nodex_[i], y = nodey_[i];
    Coord best = std::numeric_limits<Coord>::max();
    for (const auto& b : open) {
      Coord dx = std::max<Coord>({0, b[0] - x, x - b[2]}), dy = std::max<Coord>({0, b[1] - y, y - b[3]});
      best = std::min(best, dx + dy);
    }
    return static_cast<double>(best + (i >= NX * NY && !m2_terms_[k] ? unit : 0));
  };
  // Smallest f first; among equal f the deepest (largest g).
  auto worse = [](const QE& a, const QE& b) { return a.f > b.f || (a.f == b.f && a.g < b.g); };
  auto push = [&](QE q) {
    heap_.push_back(q);
    std::push_heap(heap_.begin(), heap_.end(), worse);
  };
  auto pop = [&]() {
    std::pop_heap(heap_.begin(), heap_.end(), worse);
    QE q = heap_.back();
    heap_.pop_back();
    return q;
  };
  for (int left = G - 1; left > 0; --left) {
    ++dst_;
    ++stats_.searches;
    heap_.clear();
    for (int i : tree) {
      dstamp_[i] = dst_;
      dist_[i] = 0;
      prev_[i] = -1;
      lastvia_[i] = -1;
      push({h(i), 0.0, i});
    }
    int hit = -1;
    while (!heap_.empty()) {
      QE q = pop();
      int i = q.i;
      if (q.g != dist_[i]) continue;
      ++stats_.expansions;
      if (gstamp_[i] == gst_ && !joined[group_[i]]) { hit = i; break; }
      int z = i / (NX * NY), rem = i % (NX * NY), y = rem / NX, x = rem % NX;
      double d = q.g;
      auto relax = [&](int j, int e) {
        // A via too close to the path's previous via (up and straight down again) is a
        // conflict of the path with itself: priced like one with another net.
        int lv = lastvia_[i], own = 0;
        if (is_via(e)) {
          if (lv >= 0 && lv != e &&
              closer(eshape_[static_cast<size_t>(lv) * kSlots].r, eshape_[static_cast<size_t>(e) * kSlots].r, p_.via_s))
            own = 1;
          lv = e;
        }
        double c = cost(e, k, own);
        if (c < 0) return;
        double nd = d + c;
        if (dstamp_[j] == dst_ && nd >= dist_[j]) return;
        dstamp_[j] = dst_;
        dist_[j] = nd;
        prev_[j] = i;
        prev_e_[j] = e;
        lastvia_[j] = lv;
        push({nd + h(j), nd, j});
      };
      if (z == 0) {
        if (x + 1 < NX) relax(i + 1, i * kDirs + 0);
        if (x > 0) relax(i - 1, (i - 1) * kDirs + 0);
      }
      if (y + 1 < NY) relax(i + NX, i * kDirs + 1);
      if (y > 0) relax(i - NX, (i - NX) * kDirs + 1);
      int base = z == 0 ? i : i - NX * NY;
      relax(z == 0 ? i + NX * NY : base, base * kDirs + 2);
      if (p_.via_yx) relax(z == 0 ? i + NX * NY : base, base * kDirs + 3);
    }
    if (hit < 0) {
      for (int g = 0; g < G; ++g)
        if (!joined[g]) return g;
    }
    int g = group_[hit];
    joined[g] = 1;
    refresh();
    for (auto [node, gg] : terms)
      if (gg == g && group_[node] == g && tree_[node] != tst_) { tree_[node] = tst_; tree.push_back(node); }
    for (int j = hit; prev_[j] >= 0; j = prev_[j]) {
      occupy(prev_e_[j], k);
      for (int n : {j, prev_[j]})
        if (tree_[n] != tst_) { tree_[n] = tst_; tree.push_back(n); }
    }
  }
  return -1;
}

// What keeps net k (index) out of the places around terminal group `group`: for every
// element at the group's terminal nodes (or, when the group has none, inside its
// rectangles), the nets of the fixed shapes too close to it and the pair partners whose
// fixed shapes forbid it.
std::string Router::blockers(int k, const std::vector<std::pair<int, int>>& terms, int group) const {
  const int id = net_id_[k];
  auto name = [&](int net) {
    return net >= 0 && net < static_cast<int>(names_.size()) ? names_[net] : net < 0 ? std::string("no net") : "net " + std::to_string(net);
  };
  std::vector<std::string> why;
  auto note = [&](const std::string& w) {
    if (std::find(why.begin(), why.end(), w) == why.end()) why.push_back(w);
  };
  auto look = [&](int e) {
    if (e < 0 || e >= E || !nshape_[e]) return;
    for (int s = 0; s < nshape_[e]; ++s) {
      const Shape& sh = eshape_[static_cast<size_t>(e) * kSlots + s];
      Coord sp = sh.layer == Layer::Via1 ? p_.via_s : sh.layer == Layer::Metal1 ? p_.m1_s : p_.m2_s;
      fixed_bins_.query(sh.r.grown(sp), [&](int fid) {
        const Shape& f = fixed_[fid];
        if (f.layer == sh.layer && f.net != id && closer(sh.r, f.r, sp)) note(std::string(geom::kit_name(f.layer)) + " of " + name(f.net));
      });
    }
    for (int net : pforbid_[e])
      if (net == id)
        for (const auto& p : pairs_)
          if (p.a == id || p.b == id)
            note("the pair minimum " + std::to_string(p.min / 1000.0).substr(0, 5) + " um to " + name(p.a == id ? p.b : p.a));
  };
  int nodes = 0;
  for (auto [node, g] : terms) {
    if (g != group) continue;
    ++nodes;
    int z = node / (NX * NY), rem = node % (NX * NY), y = rem / NX, x = rem % NX;
    int base = z == 0 ? node : node - NX * NY;
    look(node * kDirs);
    look(node * kDirs + 1);
    if (x > 0) look((node - 1) * kDirs);
    if (y > 0) look((node - NX) * kDirs + 1);
    look(base * kDirs + 2);
    look(base * kDirs + 3);
  }
  std::string out = nodes ? std::to_string(nodes) + " grid node(s) in the terminal" : "no grid node in the terminal is free for the net";
  if (!why.empty()) {
    out += "; blocked by";
    for (size_t i = 0; i < why.size(); ++i) out += (i ? ", " : " ") + why[i];
  }
  return out;
}

std::vector<Shape> Router::route(const std::vector<Net>& nets, int rounds) {
  auto t0 = std::chrono::steady_clock::now();
  prepare();
  auto t1 = std::chrono::steady_clock::now();
  stats_.prepare_ms = std::chrono::duration<double, std::milli>(t1 - t0).count();
  const int K = static_cast<int>(nets.size());
  net_id_.resize(K);
  for (int k = 0; k < K; ++k) net_id_[k] = nets[k].id;
  near_.assign(E, {});
  near_self_.assign(E, {});
  owned_.assign(E, 0);
  routes_.assign(K, {});
  hist_.assign(E, 0.0);
  pres_ = kPresStart;
  partners_.assign(K, {});
  pbins_.assign(K, Bins{});
  for (const auto& p : pairs_) {
    int ia = -1, ib = -1;
    for (int k = 0; k < K; ++k) {
      if (nets[k].id == p.a) ia = k;
      if (nets[k].id == p.b) ib = k;
    }
    if (ia >= 0 && ib >= 0) {
      partners_[ia].push_back({ib, p.min});
      partners_[ib].push_back({ia, p.min});
    }
  }
  // Elements taken by each net of a pair, in bins of the largest pair minimum, so that a
  // partner's search finds the ones near a step at once.
  Rect all{xs_.front(), ys_.front(), xs_.back(), ys_.back()};
  for (int k = 0; k < K; ++k)
    if (!partners_[k].empty()) pbins_[k].init(all.grown(pair_max_ + p_.via), std::max<Coord>(pair_max_, 1));
  // Terminal nodes of each net: grid nodes inside a terminal (Metal1, and Metal2 where the
  // net gives Metal2 rects) where a point of the net on that layer may sit.
  std::vector<std::vector<std::pair<int, int>>> terms(K);
  m2_terms_.assign(K, 0);
  auto add_terms = [&](int k, int g, const Rect& r, int z) {
    Layer l = z ? Layer::Metal2 : Layer::Metal1;
    auto xa = std::lower_bound(xs_.begin(), xs_.end(), r.x0) - xs_.begin();
    auto xb = std::upper_bound(xs_.begin(), xs_.end(), r.x1) - xs_.begin();
    auto ya = std::lower_bound(ys_.begin(), ys_.end(), r.y0) - ys_.begin();
    auto yb = std::upper_bound(ys_.begin(), ys_.end(), r.y1) - ys_.begin();
    for (auto x = xa; x < xb; ++x)
      for (auto y = ya; y < yb; ++y) {
        int v = fixed_verdict({l, wire(l, xs_[x], ys_[y], xs_[x], ys_[y]), nets[k].id});
        if (v == -1 || v == nets[k].id) terms[k].push_back({static_cast<int>((z * NY + y) * NX + x), g});
      }
  };
  for (int k = 0; k < K; ++k) {
    for (size_t g = 0; g < nets[k].terminals.size(); ++g)
      for (const auto& r : nets[k].terminals[g]) add_terms(k, static_cast<int>(g), r, 0);
    for (size_t g = 0; g < nets[k].terminals_m2.size() && g < nets[k].terminals.size(); ++g)
      for (const auto& r : nets[k].terminals_m2[g]) {
        add_terms(k, static_cast<int>(g), r, 1);
        m2_terms_[k] = 1;
      }
  }
  std::vector<int> order(K);
  for (int i = 0; i < K; ++i) order[i] = i;
  // Nets with few terminal groups first (measured: fewer rounds than the reverse order or
  // ordering by span).
  std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return nets[a].terminals.size() < nets[b].terminals.size(); });
  std::vector<char> dirty(K, 1);
  std::vector<int> fought;
  std::vector<char> bad(E, 0);  // fought over in this round
  std::string stuck;
  for (int round = 0; round < rounds; ++round) {
    // Rip up and route again the nets in conflict (all of them in the first round).
    for (int k : order) {
      if (nets[k].terminals.size() < 2 || !dirty[k]) continue;
      long before = stats_.expansions;
      int g = route_one(k, nets[k], terms[k]);
      if (std::getenv("TUFF_DEBUG_ROUTE")) std::fprintf(stderr, "router: round %d net %s: %ld expansions\n", round + 1, nets[k].name.c_str(), stats_.expansions - before);
      if (g >= 0) {
        // The search from the terminals joined so far (terminal 1 and what joined it) found
        // none of the others: say what surrounds terminal 1 and the first one not reached.
        auto at = [&](int gg) {
          const Rect& r = nets[k].terminals[gg].front();
          char b[120];
          std::snprintf(b, sizeof b, "terminal %d of %zu (at %.3f, %.3f um): ", gg + 1, nets[k].terminals.size(), (r.x0 + r.x1) / 2000.0,
                        (r.y0 + r.y1) / 2000.0);
          return std::string(b) + blockers(k, terms[k], gg);
        };
        std::string msg = "router: net " + nets[k].name + ": no path joins its terminals; " + at(g);
        if (g != 0) msg += "; from " + at(0);
        throw std::runtime_error(msg);
      }
    }
    stats_.rounds = round + 1;
    if (round == 0) stats_.first_round_searches = stats_.searches, stats_.first_round_expansions = stats_.expansions;
    // Conflicts left? Raise the price of every element fought over and go again.
    std::fill(dirty.begin(), dirty.end(), 0);
    stuck.clear();
    for (int e : fought) bad[e] = 0;
    fought.clear();
    auto fight = [&](int e) {
      if (!bad[e]) { bad[e] = 1; fought.push_back(e); }
    };
    for (int k = 0; k < K; ++k)
      for (int e : routes_[k]) {
        for (const auto& [m, n] : near_[e])
          if (m != k) {
            fight(e);
            dirty[k] = 1;  // the other net marks its own elements and itself
            if (stuck.empty()) stuck = nets[k].name + "/" + nets[m].name;
          }
        for (const auto& [m, n] : near_self_[e])
          if (m == k) {  // a net's own vias must keep their space too
            fight(e);
            dirty[k] = 1;
            if (stuck.empty()) stuck = "Via1 spacing of " + nets[k].name;
          }
        for (const auto& [j, min] : partners_[k])
          if (pair_near(e, j, min)) {  // a partner's wire within the pair minimum
            fight(e);
            dirty[k] = 1;
            if (stuck.empty()) stuck = "pair minimum of " + nets[k].name + "/" + nets[j].name;
          }
      }
    if (fought.empty()) {
      std::vector<int> by_id(K);
      for (int k = 0; k < K; ++k) by_id[k] = k;
      std::stable_sort(by_id.begin(), by_id.end(), [&](int a, int b) { return nets[a].id < nets[b].id; });
      std::vector<Shape> all;
      for (int k : by_id)
        for (int e : routes_[k])
          for (int s = 0; s < nshape_[e]; ++s) {
            Shape sh = eshape_[static_cast<size_t>(e) * kSlots + s];
            sh.net = nets[k].id;
            all.push_back(sh);
          }
      stats_.negotiate_ms = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - t1).count();
      if (std::getenv("TUFF_DEBUG_ROUTE"))
        std::fprintf(stderr, "router: grid %dx%d, %ld element conflicts (%.1f ms); converged in %d rounds, %ld searches, %ld expansions (%.1f ms; first round %ld searches, %ld expansions)\n",
                     NX, NY, stats_.conflicts, stats_.prepare_ms, stats_.rounds, stats_.searches, stats_.expansions, stats_.negotiate_ms, stats_.first_round_searches, stats_.first_round_expansions);
      return all;
    }
    if (std::getenv("TUFF_DEBUG_ROUTE")) std::fprintf(stderr, "router: round %d: %zu places fought over (%s)\n", round + 1, fought.size(), stuck.c_str());
    for (int e : fought) {
      hist_[e] += kHistStep;
      hot_[e].base = len_[e] + hist_[e] * static_cast<double>(p_.via_cost);
    }
    pres_ *= kPresGrowth;
  }
  if (const char* dump = std::getenv("TUFF_DEBUG_ROUTE")) {
    if (FILE* f = std::fopen(dump, "w")) {
      for (const auto& s : fixed_)
        std::fprintf(f, "F %d %d %lld %lld %lld %lld\n", static_cast<int>(s.layer), s.net, (long long)s.r.x0, (long long)s.r.y0, (long long)s.r.x1, (long long)s.r.y1);
      for (int k = 0; k < K; ++k)
        for (int e : routes_[k])
          for (int s = 0; s < nshape_[e]; ++s) {
            const Shape& sh = eshape_[static_cast<size_t>(e) * kSlots + s];
            std::fprintf(f, "R %d %d %lld %lld %lld %lld\n", static_cast<int>(sh.layer), nets[k].id, (long long)sh.r.x0, (long long)sh.r.y0,
                         (long long)sh.r.x1, (long long)sh.r.y1);
          }
      std::fclose(f);
    }
  }
  throw std::runtime_error("router: no conflict-free routing after " + std::to_string(rounds) + " rounds (last conflict " + stuck + ")");
}

}  // namespace route
