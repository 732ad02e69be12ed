#include "route/router.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <queue>
#include <set>
#include <stdexcept>

namespace route {

Router::Router(Params p, std::vector<Coord> xs, std::vector<Coord> ys) : p_(p), xs_(std::move(xs)), ys_(std::move(ys)) {
  std::sort(xs_.begin(), xs_.end());
  xs_.erase(std::unique(xs_.begin(), xs_.end()), xs_.end());
  std::sort(ys_.begin(), ys_.end());
  ys_.erase(std::unique(ys_.begin(), ys_.end()), ys_.end());
}

void Router::add_fixed(const Shape& s) { fixed_.push_back(s); }

Rect Router::wire(Layer l, Coord xa, Coord ya, Coord xb, Coord yb) const {
  Coord h = (l == Layer::Metal1 ? p_.m1_w : p_.m2_w) / 2;
  return {std::min(xa, xb) - h, std::min(ya, yb) - h, std::max(xa, xb) + h, std::max(ya, yb) + h};
}

namespace {
bool inside(const Rect& outer, const Rect& r) {
  return r.x0 >= outer.x0 && r.y0 >= outer.y0 && r.x1 <= outer.x1 && r.y1 <= outer.y1;
}
}  // namespace

// The shapes that using grid element `e` (node*3 + dir; dir 0 = +x, 1 = +y, 2 = via up)
// lays down for a net.
std::vector<Shape> Router::element_shapes(int e, int net) const {
  const int NX = static_cast<int>(xs_.size()), NY = static_cast<int>(ys_.size());
  int i = e / 3, dir = e % 3;
  int z = i / (NX * NY), rem = i % (NX * NY), y = rem / NX, x = rem % NX;
  if (dir == 2) {
    // Metal1 runs horizontally into a via, Metal2 vertically: each pad has its end
    // enclosure along its wire and its side enclosure across it.
    Coord hv = p_.via / 2, cx = xs_[x], cy = ys_[y];
    Coord m2w = std::max(hv + p_.via_m2_side, p_.m2_w / 2);
    return {{Layer::Via1, {cx - hv, cy - hv, cx + hv, cy + hv}, net},
            {Layer::Metal1, {cx - hv - p_.via_m1_end, cy - hv - p_.via_m1_side, cx + hv + p_.via_m1_end, cy + hv + p_.via_m1_side}, net},
            {Layer::Metal2, {cx - m2w, cy - hv - p_.via_m2_end, cx + m2w, cy + hv + p_.via_m2_end}, net}};
  }
  Layer l = z == 0 ? Layer::Metal1 : Layer::Metal2;
  int x2 = x + (dir == 0), y2 = y + (dir == 1);
  return {{l, wire(l, xs_[x], ys_[y], xs_[x2], ys_[y2]), net}};
}

// Do two shapes of different nets break a spacing rule? (Via1 space holds for one net too.)
bool Router::clash(const Shape& a, const Shape& b) const {
  if (a.layer != b.layer) return false;
  double d = geom::distance(a.r, b.r);
  if (a.layer == Layer::Via1) {
    if (geom::overlaps(a.r, b.r)) return a.net != b.net;  // the same via twice is fine
    return d < static_cast<double>(p_.via_s);
  }
  if (a.net == b.net) return false;
  return d < static_cast<double>(a.layer == Layer::Metal1 ? p_.m1_s : p_.m2_s);
}

bool Router::fixed_ok(const Shape& s) const {
  if (s.layer == Layer::Metal1 && !inside(p_.m1_region, s.r)) return false;
  if (s.layer == Layer::Metal2 && !inside(p_.m2_region, s.r)) return false;
  for (const auto& o : fixed_)
    if (clash(s, o)) return false;
  return true;
}

// Negotiated-congestion A*: other nets' wires may be crossed at a price that grows each
// round (present cost) and with each round a place was fought over (history cost).
bool Router::route_one(const Net& net, const std::vector<std::vector<Routed>>& others, double pres, const std::vector<double>& hist, std::vector<Routed>& out) {
  const int NX = static_cast<int>(xs_.size()), NY = static_cast<int>(ys_.size());
  auto idx = [&](int x, int y, int z) { return (z * NY + y) * NX + x; };
  const int N = 2 * NX * NY;
  std::vector<int> group(N, -1);
  for (size_t g = 0; g < net.terminals.size(); ++g)
    for (const auto& r : net.terminals[g])
      for (int x = 0; x < NX; ++x)
        for (int y = 0; y < NY; ++y)
          if (r.contains(xs_[x], ys_[y]) && fixed_ok({Layer::Metal1, wire(Layer::Metal1, xs_[x], ys_[y], xs_[x], ys_[y]), net.id}))
            group[idx(x, y, 0)] = static_cast<int>(g);
  std::vector<char> in_tree(N, 0);
  std::set<int> joined{0};
  bool any = false;
  for (int i = 0; i < N; ++i)
    if (group[i] == 0) in_tree[i] = 1, any = true;
  if (!any) return false;

  // Cost of an element for this net: infinite when fixed shapes forbid it.
  std::vector<double> ecost(static_cast<size_t>(N) * 3, -2.0);
  const double unit = static_cast<double>(p_.via_cost);
  auto cost = [&](int e, double len) -> double {
    double& c = ecost[e];
    if (c > -1.5) return c < 0 ? -1.0 : c;
    auto shapes = element_shapes(e, net.id);
    for (const auto& s : shapes)
      if (!fixed_ok(s)) return c = -1.0;
    int fights = 0;
    for (size_t o = 0; o < others.size(); ++o) {
      if (static_cast<int>(o) == net.id) continue;
      bool hit = false;
      for (const auto& r : others[o]) {
        for (const auto& s : shapes)
          if (clash(s, r.shape)) { hit = true; break; }
        if (hit) break;
      }
      fights += hit;
    }
    return c = len * (1.0 + hist[e]) + fights * pres * unit;
  };

  while (joined.size() < net.terminals.size()) {
    std::vector<double> dist(N, std::numeric_limits<double>::infinity());
    std::vector<int> prev(N, -1), via(N, -1);
    using QE = std::pair<double, int>;
    std::priority_queue<QE, std::vector<QE>, std::greater<QE>> q;
    for (int i = 0; i < N; ++i)
      if (in_tree[i]) { dist[i] = 0; q.push({0, i}); }
    int hit = -1;
    while (!q.empty()) {
      auto [d, i] = q.top();
      q.pop();
      if (d != dist[i]) continue;
      if (group[i] >= 0 && !joined.count(group[i])) { hit = i; break; }
      int z = i / (NX * NY), rem = i % (NX * NY), y = rem / NX, x = rem % NX;
      auto relax = [&](int j, int e, double len) {
        double c = cost(e, len);
        if (c < 0) return;
        if (d + c < dist[j]) { dist[j] = d + c; prev[j] = i; via[j] = e; q.push({dist[j], j}); }
      };
      double m2 = z == 1 ? static_cast<double>(p_.m2_cost_num) / p_.m2_cost_den : 1.0;
      if (z == 0) {  // Metal1 runs both ways; Metal2 vertical only (the kit's direction)
        if (x + 1 < NX) relax(idx(x + 1, y, 0), i * 3 + 0, static_cast<double>(xs_[x + 1] - xs_[x]));
        if (x > 0) relax(idx(x - 1, y, 0), idx(x - 1, y, 0) * 3 + 0, static_cast<double>(xs_[x] - xs_[x - 1]));
      }
      if (y + 1 < NY) relax(idx(x, y + 1, z), i * 3 + 1, m2 * static_cast<double>(ys_[y + 1] - ys_[y]));
      if (y > 0) relax(idx(x, y - 1, z), idx(x, y - 1, z) * 3 + 1, m2 * static_cast<double>(ys_[y] - ys_[y - 1]));
      int base = idx(x, y, 0);
      relax(z == 0 ? idx(x, y, 1) : base, base * 3 + 2, unit);
    }
    if (hit < 0) return false;
    int g = group[hit];
    for (int i = 0; i < N; ++i)
      if (group[i] == g) in_tree[i] = 1;
    joined.insert(g);
    for (int j = hit; prev[j] >= 0; j = prev[j]) {
      in_tree[prev[j]] = in_tree[j] = 1;
      for (const auto& s : element_shapes(via[j], net.id)) out.push_back({s, via[j]});
    }
  }
  return true;
}

std::vector<Shape> Router::route(const std::vector<Net>& nets, int rounds) {
  int maxid = 0;
  for (const auto& n : nets) maxid = std::max(maxid, n.id);
  std::vector<std::vector<Routed>> cur(maxid + 1);
  std::vector<double> hist(static_cast<size_t>(2 * xs_.size() * ys_.size()) * 3, 0.0);
  double pres = 0.5;
  std::vector<size_t> order(nets.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return nets[a].terminals.size() < nets[b].terminals.size(); });
  std::string stuck;
  for (int round = 0; round < rounds; ++round) {
    for (size_t k : order) {
      const Net& n = nets[k];
      if (n.terminals.size() < 2) continue;
      cur[n.id].clear();
      if (!route_one(n, cur, pres, hist, cur[n.id]))
        throw std::runtime_error("router: net " + n.name + " has a terminal no path can reach");
    }
    // Conflicts left? Raise the price of every element fought over and go again.
    std::set<int> fought;
    stuck.clear();
    for (size_t a = 0; a < cur.size(); ++a)
      for (size_t b = a + 1; b < cur.size(); ++b)
        for (const auto& ra : cur[a])
          for (const auto& rb : cur[b])
            if (clash(ra.shape, rb.shape)) {
              fought.insert(ra.element);
              fought.insert(rb.element);
              if (stuck.empty()) {
                for (const auto& n : nets) {
                  if (n.id == static_cast<int>(a)) stuck = n.name;
                }
                for (const auto& n : nets)
                  if (n.id == static_cast<int>(b)) stuck += "/" + n.name;
              }
            }
    // A net's own vias too close to each other are a conflict as well.
    for (const auto& v : cur)
      for (size_t i = 0; i < v.size(); ++i)
        for (size_t j = i + 1; j < v.size(); ++j)
          if (v[i].shape.layer == Layer::Via1 && clash(v[i].shape, v[j].shape)) {
            fought.insert(v[i].element);
            fought.insert(v[j].element);
            if (stuck.empty()) stuck = "Via1 spacing";
          }
    if (fought.empty()) {
      std::vector<Shape> all;
      for (const auto& v : cur)
        for (const auto& r : v) all.push_back(r.shape);
      if (std::getenv("TUFF_DEBUG_ROUTE")) std::fprintf(stderr, "router: converged in %d rounds\n", round + 1);
      return all;
    }
    for (int e : fought) hist[e] += 1.0;
    pres *= 1.6;
  }
  if (const char* dump = std::getenv("TUFF_DEBUG_ROUTE")) {
    if (FILE* f = std::fopen(dump, "w")) {
      for (const auto& s : fixed_)
        std::fprintf(f, "F %d %d %lld %lld %lld %lld\n", static_cast<int>(s.layer), s.net, (long long)s.r.x0, (long long)s.r.y0, (long long)s.r.x1, (long long)s.r.y1);
      for (const auto& v : cur)
        for (const auto& r : v)
          std::fprintf(f, "R %d %d %lld %lld %lld %lld\n", static_cast<int>(r.shape.layer), r.shape.net, (long long)r.shape.r.x0, (long long)r.shape.r.y0, (long long)r.shape.r.x1, (long long)r.shape.r.y1);
      std::fclose(f);
    }
  }
  throw std::runtime_error("router: no conflict-free routing after " + std::to_string(rounds) + " rounds (last conflict " + stuck + ")");
}

}  // namespace route
