#include "geom/geom.hpp"

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <cmath>
#include <stdexcept>

namespace gtl = boost::polygon;

namespace geom {

namespace {
using Set = gtl::polygon_90_set_data<Coord>;
using GRect = gtl::rectangle_data<Coord>;
using Poly = gtl::polygon_90_data<Coord>;
using PolyH = gtl::polygon_90_with_holes_data<Coord>;

Set to_set(const std::vector<Rect>& rects) {
  Set s;
  for (const auto& r : rects)
    if (r.valid()) s.insert(GRect(r.x0, r.y0, r.x1, r.y1));
  return s;
}
}  // namespace

const char* kit_name(Layer l) {
  switch (l) {
    case Layer::Activ: return "Activ.drawing";
    case Layer::GatPoly: return "GatPoly.drawing";
    case Layer::ThickGateOx: return "ThickGateOx.drawing";
    case Layer::NWell: return "NWell.drawing";
    case Layer::pSD: return "pSD.drawing";
    case Layer::Cont: return "Cont.drawing";
    case Layer::Metal1: return "Metal1.drawing";
    case Layer::Via1: return "Via1.drawing";
    case Layer::Metal2: return "Metal2.drawing";
    case Layer::PrBoundary: return "prBoundary.drawing";
    default: throw std::logic_error("no such layer");
  }
}

const char* pin_name(Layer l) {
  if (l == Layer::Metal1) return "Metal1.pin";
  if (l == Layer::Metal2) return "Metal2.pin";
  throw std::logic_error("pins live on Metal1 or Metal2");
}

const char* text_name(Layer l) {
  if (l == Layer::Metal1) return "Metal1.text";
  if (l == Layer::Metal2) return "Metal2.text";
  throw std::logic_error("labels live on Metal1 or Metal2");
}

bool overlaps(const Rect& a, const Rect& b) {
  return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

bool touches(const Rect& a, const Rect& b) {
  return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

double distance(const Rect& a, const Rect& b) {
  double dx = static_cast<double>(std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1}));
  double dy = static_cast<double>(std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1}));
  return std::sqrt(dx * dx + dy * dy);
}

Rect bounding(const Rect& a, const Rect& b) {
  return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

std::vector<std::vector<std::pair<Coord, Coord>>> merge(const std::vector<Rect>& rects) {
  Set s = to_set(rects);
  std::vector<Poly> polys;
  s.get_polygons(polys);
  std::vector<std::vector<std::pair<Coord, Coord>>> out;
  for (const auto& p : polys) {
    std::vector<std::pair<Coord, Coord>> pts;
    for (auto it = gtl::begin_points(p); it != gtl::end_points(p); ++it) pts.emplace_back(gtl::x(*it), gtl::y(*it));
    out.push_back(std::move(pts));
  }
  return out;
}

std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord d) {
  Set s = to_set(rects);
  s.bloat2(d, d, d, d);
  s.shrink2(d, d, d, d);
  std::vector<GRect> out;
  s.get_rectangles(out);
  std::vector<Rect> r;
  for (const auto& g : out) r.push_back({gtl::xl(g), gtl::yl(g), gtl::xh(g), gtl::yh(g)});
  return r;
}

std::vector<double> piece_areas_um2(const std::vector<Rect>& rects) {
  Set s = to_set(rects);
  std::vector<PolyH> polys;
  s.get_polygons(polys);
  std::vector<double> a;
  for (const auto& p : polys) a.push_back(static_cast<double>(gtl::area(p)) * 1e-6);
  return a;
}

void widen_jogs(std::vector<Shape>& shapes, Layer l, Coord w, Coord space, Coord x_lo, Coord x_hi, const std::vector<Shape>* others) {
  auto clear_of = [&](const std::vector<Shape>& v, const Rect& c, int net) {
    for (const auto& s : v)
      if (s.layer == l && s.net != net && distance(s.r, c) < static_cast<double>(space)) return false;
    return true;
  };
  auto fits = [&](const Rect& c, int net) {
    if (c.x0 < x_lo || c.x1 > x_hi) return false;
    return clear_of(shapes, c, net) && (!others || clear_of(*others, c, net));
  };
  for (size_t i = 0; i < shapes.size(); ++i)
    for (size_t j = i + 1; j < shapes.size(); ++j) {
      Shape& a = shapes[i];
      Shape& b = shapes[j];
      if (a.layer != l || b.layer != l || a.net < 0 || a.net != b.net) continue;
      Coord ox = std::min(a.r.x1, b.r.x1) - std::max(a.r.x0, b.r.x0);
      Coord oy = std::min(a.r.y1, b.r.y1) - std::max(a.r.y0, b.r.y0);
      if (ox < 0 || oy < 0 || ox >= w || oy >= w) continue;
      // Candidates: a or b stretched along y (or x) so the two share w along it, kept
      // within the other's span.
      std::vector<std::pair<Shape*, Rect>> cand;
      for (auto [p, q] : {std::pair<Shape*, Shape*>{&a, &b}, {&b, &a}}) {
        Rect r = p->r;
        if (r.y0 < q->r.y0) r.y1 = std::max(r.y1, std::min(q->r.y1, q->r.y0 + w));
        else r.y0 = std::min(r.y0, std::max(q->r.y0, q->r.y1 - w));
        cand.push_back({p, r});
        r = p->r;
        if (r.x0 < q->r.x0) r.x1 = std::max(r.x1, std::min(q->r.x1, q->r.x0 + w));
        else r.x0 = std::min(r.x0, std::max(q->r.x0, q->r.x1 - w));
        cand.push_back({p, r});
      }
      for (auto& [p, r] : cand) {
        Shape* q = p == &a ? &b : &a;
        Coord nx = std::min(r.x1, q->r.x1) - std::max(r.x0, q->r.x0);
        Coord ny = std::min(r.y1, q->r.y1) - std::max(r.y0, q->r.y0);
        if (nx < w && ny < w) continue;
        if (!fits(r, p->net)) continue;
        p->r = r;
        break;
      }
    }
}

}  // namespace geom
