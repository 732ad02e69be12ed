#include "cells/connectivity.hpp"

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <map>
#include <set>

namespace cells {

using geom::Layer;

namespace {
// Which layer pairs conduct into each other where they overlap (cuts join their neighbours).
bool joins(Layer a, Layer b) {
  if (a == b) return a == Layer::Activ || a == Layer::GatPoly || a == Layer::Metal1 || a == Layer::Metal2;
  auto pair = [&](Layer x, Layer y) { return (a == x && b == y) || (a == y && b == x); };
  return pair(Layer::Cont, Layer::Activ) || pair(Layer::Cont, Layer::GatPoly) || pair(Layer::Cont, Layer::Metal1) ||
         pair(Layer::Via1, Layer::Metal1) || pair(Layer::Via1, Layer::Metal2);
}
}  // namespace

ConnectivityReport check_connectivity(const std::vector<geom::Shape>& shapes, const std::vector<std::string>& nets,
                                      const std::vector<std::pair<size_t, size_t>>& joined) {
  std::vector<size_t> idx;  // conducting, netted shapes
  std::map<size_t, size_t> pos;
  for (size_t i = 0; i < shapes.size(); ++i)
    if (shapes[i].net >= 0) { pos[i] = idx.size(); idx.push_back(i); }
  using G = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
  G g(idx.size());
  for (size_t a = 0; a < idx.size(); ++a)
    for (size_t b = a + 1; b < idx.size(); ++b) {
      const auto& sa = shapes[idx[a]];
      const auto& sb = shapes[idx[b]];
      if (!joins(sa.layer, sb.layer)) continue;
      bool same = sa.layer == sb.layer;
      if (same ? geom::touches(sa.r, sb.r) : geom::overlaps(sa.r, sb.r)) boost::add_edge(a, b, g);
    }
  for (const auto& [a, b] : joined)
    if (pos.count(a) && pos.count(b)) boost::add_edge(pos[a], pos[b], g);
  std::vector<int> comp(idx.size());
  int n = idx.empty() ? 0 : boost::connected_components(g, comp.data());
  std::vector<std::set<int>> comp_nets(n);
  std::map<int, std::set<int>> net_comps;
  for (size_t a = 0; a < idx.size(); ++a) {
    comp_nets[comp[a]].insert(shapes[idx[a]].net);
    net_comps[shapes[idx[a]].net].insert(comp[a]);
  }
  ConnectivityReport r;
  for (const auto& s : comp_nets)
    if (s.size() > 1) {
      std::string t;
      for (int id : s) t += (t.empty() ? "" : "/") + nets.at(id);
      r.shorts.push_back(t);
    }
  for (const auto& [id, cs] : net_comps)
    if (cs.size() > 1) r.opens.push_back(nets.at(id) + " (" + std::to_string(cs.size()) + " pieces)");
  return r;
}

}  // namespace cells
