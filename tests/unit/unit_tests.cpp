// Unit tests of the generator's pieces (Boost.Test, header-only). Kit readers are tested
// on tests/cases/fakekit, our own stand-in, so no kit number is retyped here.
#define BOOST_TEST_MODULE tuffslice
#include <boost/test/included/unit_test.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

#include "cells/connectivity.hpp"
#include "cells/pairs.hpp"
#include "cells/recipe.hpp"
#include "cells/schematic.hpp"
#include "gds/gds_writer.hpp"
#include "geom/geom.hpp"
#include "route/router.hpp"
#include "tech/tech.hpp"
#include "tile/slice.hpp"

#ifndef TUFF_SOURCE_DIR
#error "TUFF_SOURCE_DIR must point at the repository"
#endif
static const std::string SRC = TUFF_SOURCE_DIR;
static const std::string FAKE = SRC + "/tests/cases/fakekit";

template <class F>
static std::string error_of(F f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

static double decode_real8(uint64_t r) {
  double m = static_cast<double>(r & 0x00FFFFFFFFFFFFFFull) / 72057594037927936.0;
  int e = static_cast<int>((r >> 56) & 0x7f) - 64;
  return ((r >> 63) ? -1 : 1) * m * std::pow(16.0, e);
}

BOOST_AUTO_TEST_CASE(gds_real8_units) {
  // The UNITS reals of an nm-grid GDS (excess-64): the usual encodings, to the last bit a
  // double can carry, and every value decodes back exactly.
  BOOST_TEST((gds::real8(1e-3) >> 8) == (0x3E4189374BC6A7EFull >> 8));
  BOOST_TEST((gds::real8(1e-9) >> 8) == (0x3944B82FA09B5A53ull >> 8));
  for (double v : {1e-3, 1e-9, 1.0, 0.5, 90.0, 180.0, -2.75})
    BOOST_TEST(decode_real8(gds::real8(v)) == v);
  BOOST_TEST(gds::real8(0.0) == 0ull);
}

BOOST_AUTO_TEST_CASE(gds_records_well_formed) {
  gds::Library lib;
  gds::Structure s;
  s.name = "odd";  // odd length: padded with a NUL
  s.boundaries.push_back({1, 0, {{0, 0}, {10, 0}, {10, 10}}});
  lib.structures.push_back(s);
  auto b = gds::serialise(lib);
  // Walk the records: each length is even, >= 4, and they tile the stream exactly.
  size_t i = 0;
  int records = 0;
  while (i < b.size()) {
    size_t len = (b[i] << 8) | b[i + 1];
    BOOST_TEST(len >= 4u);
    BOOST_TEST(len % 2 == 0u);
    i += len;
    ++records;
  }
  BOOST_TEST(i == b.size());
  BOOST_TEST(b[2] == 0x00);                 // HEADER first
  BOOST_TEST(b[b.size() - 2] == 0x04);      // ENDLIB last
  BOOST_TEST(records == 13);
}

BOOST_AUTO_TEST_CASE(gds_write_is_atomic) {
  gds::Library lib;
  gds::Structure s;
  s.name = "bad";
  s.boundaries.push_back({1, 0, {{0, 0}, {1, 1}}});  // two points: invalid
  lib.structures.push_back(s);
  std::string path = (std::filesystem::temp_directory_path() / "tuff_unit_bad.gds").string();
  std::remove(path.c_str());
  BOOST_CHECK_THROW(gds::write_file(lib, path), std::runtime_error);
  FILE* f = std::fopen(path.c_str(), "rb");
  BOOST_TEST(f == nullptr);
  if (f) std::fclose(f);
}

BOOST_AUTO_TEST_CASE(kit_reads_rules_layers_and_lef) {
  tech::Kit k = tech::Kit::load_from(FAKE);
  BOOST_TEST(k.rule_um("Gat_a3") == 0.5);
  BOOST_TEST(k.rule("Act_b") == 300);
  BOOST_TEST(k.grid() == 10);
  BOOST_TEST(k.layer("Activ.drawing").layer == 11);
  BOOST_TEST(k.layer("Metal1.pin").datatype == 7);
  BOOST_TEST(k.lef_layer("Metal1").pitch == 0.5);
  BOOST_TEST(k.lef_layer("Metal1").width == 0.2);  // the first WIDTH, not the spacing table's
  BOOST_TEST(k.lef_enclosure("Via1", true, true) == 70);
  BOOST_TEST(k.lef_enclosure("Via1", false, false) == 20);
  // Rule values round up to the manufacturing grid.
  BOOST_TEST(k.snap_up_um(0.301) == 310);
}

BOOST_AUTO_TEST_CASE(kit_errors_name_what_is_missing) {
  tech::Kit k = tech::Kit::load_from(FAKE);
  std::string e = error_of([&] { k.rule_um("NW_c1"); });
  BOOST_TEST(e.find("NW_c1") != std::string::npos);
  BOOST_TEST(e.find("sg13g2_tech_default.json") != std::string::npos);
  e = error_of([&] { k.layer("Metal9.drawing"); });
  BOOST_TEST(e.find("Metal9.drawing") != std::string::npos);
  e = error_of([&] { tech::Kit::load_from(SRC + "/tests/cases/nokit"); });
  BOOST_TEST(e.find("kit file missing") != std::string::npos);
  BOOST_TEST(e.find("sg13g2_tech_default.json") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(kit_needs_pdk_root) {
  const char* old = std::getenv("PDK_ROOT");
  std::string keep = old ? old : "";
  ::unsetenv("PDK_ROOT");
  std::string e = error_of([] { tech::kit_dir_from_env(); });
  BOOST_TEST(e.find("PDK_ROOT is not set") != std::string::npos);
  if (old) ::setenv("PDK_ROOT", keep.c_str(), 1);
}

BOOST_AUTO_TEST_CASE(geometry_helpers) {
  using geom::Rect;
  Rect a{0, 0, 100, 100}, b{130, 0, 200, 100}, c{130, 140, 200, 200};
  BOOST_TEST(geom::distance(a, b) == 30.0);
  BOOST_TEST(geom::distance(a, c) == 50.0);  // corner to corner: Euclidean
  BOOST_TEST(geom::touches(a, Rect{100, 0, 150, 10}));
  BOOST_TEST(!geom::overlaps(a, Rect{100, 0, 150, 10}));
  // Closing by 20 fills the 30-wide gap between a and b, not the 50-wide one to c.
  auto closed = geom::close_gaps({a, b}, 20);
  auto areas = geom::piece_areas_um2(closed);
  BOOST_TEST(areas.size() == 1u);
  BOOST_TEST(geom::piece_areas_um2(geom::close_gaps({a, c}, 20)).size() == 2u);
  // Merge: two overlapping rectangles become one polygon.
  BOOST_TEST(geom::merge({a, Rect{50, 50, 150, 150}}).size() == 1u);
}

BOOST_AUTO_TEST_CASE(schematic_reader_and_errors) {
  auto m = cells::read_spice(SRC + "/cells/hvinv_x1/hvinv_x1.spice");
  const auto& s = m.at("hvinv_x1");
  BOOST_TEST(s.ports.size() == 4u);
  BOOST_TEST(s.devices.size() == 2u);
  BOOST_TEST(cells::parse_length_nm("0.45u") == 450);
  BOOST_TEST(cells::parse_length_nm("4.5e-7") == 450);
  for (const char* bad : {"bad_model.spice", "bad_noends.spice", "bad_noL.spice"}) {
    std::string e = error_of([&] { cells::read_spice(SRC + "/tests/cases/" + bad); });
    BOOST_TEST_INFO(bad);
    BOOST_TEST(e.find(bad) != std::string::npos);
  }
  std::string e = error_of([&] { cells::read_spice(SRC + "/tests/cases/bad_model.spice"); });
  BOOST_TEST(e.find(":3:") != std::string::npos);
  BOOST_TEST(e.find("sg13_lv_nmos") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(recipe_reader_errors) {
  std::string e = error_of([] { cells::read_recipes(SRC + "/tests/cases/bad_keyword.recipe"); });
  BOOST_TEST(e.find("bad_keyword.recipe:3:") != std::string::npos);
  BOOST_TEST(e.find("'q'") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(recipe_like) {
  // A 'like' cell takes the other cell's placement under its own name and file.
  auto imp = cells::read_recipes(SRC + "/cells/hvseila_imp/hvseila_imp.recipe").at("hvseila_imp");
  auto ref = cells::read_recipes(SRC + "/cells/hvseila_ref/hvseila_ref.recipe").at("hvseila_ref");
  BOOST_TEST(ref.like == "hvseila_imp");
  BOOST_TEST(ref.rows.empty());
  auto r = cells::resolve_like(ref, imp);
  BOOST_TEST(r.cell == "hvseila_ref");
  BOOST_TEST(r.file == ref.file);
  BOOST_TEST(r.rows.size() == imp.rows.size());
  BOOST_TEST(r.rows[1].p == imp.rows[1].p);
  BOOST_TEST(r.max_contacts == imp.max_contacts);
  // A chain of 'like' is refused, and so is anything after 'like'.
  std::string e = error_of([&] { cells::resolve_like(ref, ref); });
  BOOST_TEST(e.find("is itself 'like'") != std::string::npos);
  e = error_of([] { cells::read_recipes(SRC + "/tests/cases/bad_like.recipe"); });
  BOOST_TEST(e.find("bad_like.recipe:3:") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(connectivity_finds_shorts_and_opens) {
  using geom::Layer;
  std::vector<std::string> nets{"A", "B"};
  std::vector<geom::Shape> ok{{Layer::Metal1, {0, 0, 100, 10}, 0}, {Layer::Metal1, {100, 0, 200, 10}, 0}, {Layer::Metal1, {0, 50, 200, 60}, 1}};
  BOOST_TEST(cells::check_connectivity(ok, nets).ok());
  auto shorted = ok;
  shorted.push_back({Layer::Metal1, {0, 0, 10, 60}, 1});
  BOOST_TEST(cells::check_connectivity(shorted, nets).shorts.size() == 1u);
  std::vector<geom::Shape> open{{Layer::Metal1, {0, 0, 100, 10}, 0}, {Layer::Metal1, {150, 0, 200, 10}, 0}};
  BOOST_TEST(cells::check_connectivity(open, nets).opens.size() == 1u);
  // A contact joins Metal1 to Activ; two layers overlapping without a cut do not join.
  std::vector<geom::Shape> cut{{Layer::Activ, {0, 0, 100, 100}, 0}, {Layer::Metal1, {0, 0, 100, 100}, 0}};
  BOOST_TEST(cells::check_connectivity(cut, nets).opens.size() == 1u);
  cut.push_back({Layer::Cont, {40, 40, 60, 60}, 0});
  BOOST_TEST(cells::check_connectivity(cut, nets).ok());
}

BOOST_AUTO_TEST_CASE(router_crosses_with_metal2) {
  // Net A runs left-right, net B bottom-top across it: B must change layer to cross.
  using geom::Layer;
  using geom::Rect;
  route::Params p;
  p.m1_w = 160; p.m1_s = 180; p.m2_w = 200; p.m2_s = 210;
  p.via = 190; p.via_s = 220;
  p.via_m1_end = 50; p.via_m1_side = 10; p.via_m2_end = 50; p.via_m2_side = 5;
  p.m1_region = p.m2_region = {0, 0, 4000, 4000};
  p.via_cost = 840;
  std::vector<tech::Coord> g;
  for (tech::Coord v = 500; v <= 3500; v += 500) g.push_back(v);
  route::Router r(p, g, g);
  route::Net a{0, "A", {{Rect{420, 1920, 580, 2080}}, {Rect{3420, 1920, 3580, 2080}}}};
  route::Net b{1, "B", {{Rect{1920, 420, 2080, 580}}, {Rect{1920, 3420, 2080, 3580}}}};
  auto shapes = r.route({a, b});
  int vias = 0;
  for (const auto& s : shapes) vias += s.layer == Layer::Via1;
  BOOST_TEST(vias >= 2);
  // No two shapes of different nets on one metal closer than its spacing.
  for (const auto& s : shapes)
    for (const auto& t : shapes)
      if (s.net != t.net && s.layer == t.layer && s.layer != Layer::Via1)
        BOOST_TEST(geom::distance(s.r, t.r) >= (s.layer == Layer::Metal1 ? 180.0 : 210.0));
}

// Router output checked geometrically, independently of the router's own bookkeeping: no
// two shapes of different nets on one metal closer than its space, no two Via1 cuts closer
// than the cut space or overlapping (unless they are one via of one net), every net one piece.
static void check_routed(const std::vector<geom::Shape>& fixed, const std::vector<geom::Shape>& routed, const route::Params& p,
                         const std::vector<std::string>& names) {
  using geom::Layer;
  std::vector<geom::Shape> all = fixed;
  all.insert(all.end(), routed.begin(), routed.end());
  int bad = 0;
  for (size_t i = 0; i < all.size(); ++i)
    for (size_t j = i + 1; j < all.size(); ++j) {
      const auto& a = all[i];
      const auto& b = all[j];
      if (a.layer != b.layer) continue;
      double d = geom::distance(a.r, b.r);
      if (a.layer == Layer::Via1) {
        bool same = a.r.x0 == b.r.x0 && a.r.y0 == b.r.y0 && a.r.x1 == b.r.x1 && a.r.y1 == b.r.y1;
        if (same ? a.net != b.net : d < p.via_s) ++bad;  // overlapping cuts would merge (V1.a)
      } else if (a.net != b.net && d < (a.layer == Layer::Metal1 ? p.m1_s : p.m2_s)) {
        ++bad;
      }
    }
  BOOST_TEST(bad == 0);
  auto rep = cells::check_connectivity(all, names);
  BOOST_TEST(rep.ok());
}

static route::Params test_params() {
  route::Params p;
  p.m1_w = 160; p.m1_s = 180; p.m2_w = 200; p.m2_s = 210;
  p.via = 190; p.via_s = 220;
  p.via_m1_end = 50; p.via_m1_side = 10; p.via_m2_end = 50; p.via_m2_side = 5;
  p.m1_region = p.m2_region = {0, 0, 5000, 5000};
  p.via_cost = 840;
  return p;
}

BOOST_AUTO_TEST_CASE(router_negotiates_a_crowded_crossing) {
  // Four nets left-right and four bottom-top on a 9 x 9 grid, with a fixed Metal1 block in
  // the middle: every vertical net crosses every horizontal one, so the router must share
  // out Metal1, Metal2 and the via sites, and go round the block.
  using geom::Layer;
  using geom::Rect;
  route::Params p = test_params();
  std::vector<tech::Coord> g;
  for (tech::Coord v = 500; v <= 4500; v += 500) g.push_back(v);
  route::Router r(p, g, g);
  std::vector<geom::Shape> fixed{{Layer::Metal1, {2170, 2170, 2830, 2830}, 8}};
  r.add_fixed(fixed[0]);
  auto pad = [](tech::Coord x, tech::Coord y) { return Rect{x - 80, y - 80, x + 80, y + 80}; };
  std::vector<route::Net> nets;
  std::vector<std::string> names;
  for (int k = 0; k < 4; ++k) {
    tech::Coord c = 1000 + 1000 * k;
    nets.push_back({k, "H" + std::to_string(k), {{pad(500, c)}, {pad(4500, c)}}});
    nets.push_back({4 + k, "V" + std::to_string(k), {{pad(c, 500)}, {pad(c, 4500)}}});
  }
  names.resize(9);
  for (const auto& n : nets) {
    names[n.id] = n.name;
    for (const auto& t : n.terminals) fixed.push_back({Layer::Metal1, t[0], n.id});
  }
  names[8] = "BLOCK";
  for (size_t i = 1; i < fixed.size(); ++i) r.add_fixed(fixed[i]);
  auto shapes = r.route(nets);
  check_routed(fixed, shapes, p, names);
  BOOST_TEST(r.stats().rounds >= 1);
  BOOST_TEST(r.stats().searches >= 8);
}

BOOST_AUTO_TEST_CASE(router_keeps_forbidden_vias_out) {
  // As router_crosses_with_metal2, with net B's vias kept off the lower half: B must
  // change layer in the upper half only.
  using geom::Layer;
  using geom::Rect;
  route::Params p = test_params();
  p.m1_region = p.m2_region = {0, 0, 4000, 4000};
  std::vector<tech::Coord> g;
  for (tech::Coord v = 500; v <= 3500; v += 500) g.push_back(v);
  route::Router r(p, g, g);
  route::Net a{0, "A", {{Rect{420, 1920, 580, 2080}}, {Rect{3420, 1920, 3580, 2080}}}};
  route::Net b{1, "B", {{Rect{1920, 420, 2080, 580}}, {Rect{1920, 3420, 2080, 3580}}}};
  r.forbid_via(1, {0, 0, 4000, 1750});
  auto shapes = r.route({a, b});
  int vias = 0;
  for (const auto& s : shapes)
    if (s.layer == Layer::Via1) {
      ++vias;
      if (s.net == 1) BOOST_TEST(s.r.y0 >= 1750);
    }
  BOOST_TEST(vias >= 2);
  std::vector<geom::Shape> fixed;
  for (const auto& n : {a, b})
    for (const auto& t : n.terminals) fixed.push_back({Layer::Metal1, t[0], n.id});
  check_routed(fixed, shapes, p, {"A", "B"});
}

// Node pairs (cells/pairs.cpp) on a synthetic double-height cell, 10 x 20 um, middle at
// y = 10 um: drains judged on diffusion, nets without diffusion (clock pins) on their gates.
namespace {
struct PairCell {
  cells::CellGeom g;
  PairCell() {
    g.name = "syn";
    g.rows = 2;
    g.width = 10000;
    g.height = 20000;
  }
  void diff(const std::string& n, geom::Rect r) { g.shapes.push_back({geom::Layer::Activ, r, g.net(n)}); }
  // A device gated by n: channel Activ (no net) under a GatPoly stripe that runs on past it.
  void gate(const std::string& n, geom::Coord x, geom::Coord y) {
    g.shapes.push_back({geom::Layer::Activ, {x, y, x + 450, y + 1000}, -1});
    g.shapes.push_back({geom::Layer::GatPoly, {x, y - 200, x + 450, y + 1500}, g.net(n)});
  }
  void poly(const std::string& n, geom::Rect r) { g.shapes.push_back({geom::Layer::GatPoly, r, g.net(n)}); }
  // A row of devices from x: diffusion of nets[0], a channel gated by `gate`, diffusion of
  // nets[1], ... (1 um diffusion, 0.45 um channels, 1 um high from y).
  void strip(geom::Coord x, geom::Coord y, const std::vector<std::string>& nets, const std::string& gate = "G") {
    for (size_t i = 0; i < nets.size(); ++i) {
      if (i) {
        g.shapes.push_back({geom::Layer::Activ, {x, y, x + 450, y + 1000}, -1});
        g.shapes.push_back({geom::Layer::GatPoly, {x, y - 200, x + 450, y + 1200}, g.net(gate)});
        x += 450;
      }
      diff(nets[i], {x, y, x + 1000, y + 1000});
      x += 1000;
    }
  }
  cells::PairResult check(const std::string& a, const std::string& b, geom::Coord min_nm) {
    cells::NodePair p;
    p.a = a;
    p.b = b;
    p.min_nm = min_nm;
    return cells::check_pairs(g, {p}).at(0);
  }
  // Every line of a pair list: "cross P Q" lines and pairs "A B MIN_NM".
  std::vector<cells::PairResult> check(const std::vector<std::vector<std::string>>& lines) {
    std::vector<cells::NodePair> v;
    for (const auto& l : lines) {
      cells::NodePair p;
      p.cross = l[0] == "cross";
      p.a = l[p.cross ? 1 : 0];
      p.b = l[p.cross ? 2 : 1];
      if (!p.cross) p.min_nm = std::stoll(l[2]);
      v.push_back(p);
    }
    return cells::check_pairs(g, v);
  }
};
}  // namespace

BOOST_AUTO_TEST_CASE(pairs_on_diffusion) {
  PairCell c;
  c.diff("X1", {1000, 2000, 2000, 3000});
  c.diff("X2", {1000, 15000, 2000, 16000});
  c.diff("Z", {1000, 11000, 2000, 12000});
  c.gate("CKA", 3000, 2000);
  auto r = c.check("X1", "X2", 2000);
  BOOST_TEST(r.problem == "");
  BOOST_TEST(!r.by_gate);
  BOOST_TEST(r.drain_nm == 12000.0);
  BOOST_TEST(c.check("X1", "X2", 12001).problem.find("drains") != std::string::npos);
  BOOST_TEST(c.check("X2", "Z", 100).problem.find("same half (diffusion)") != std::string::npos);
  // One net with diffusion, one without: an error, never judged on gates.
  BOOST_TEST(c.check("CKA", "X2", 100).problem.find("CKA has no diffusion") != std::string::npos);
  c.diff("X1", {1000, 17000, 2000, 18000});
  BOOST_TEST(c.check("X1", "Z", 100).problem.find("X1 has diffusion in both halves") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(pairs_on_gates) {
  PairCell c;
  c.gate("CKA", 1000, 2000);
  c.gate("CKB", 1000, 15000);
  auto r = c.check("CKA", "CKB", 2000);
  BOOST_TEST(r.problem == "");
  BOOST_TEST(r.by_gate);
  BOOST_TEST(r.drain_nm == 15000.0 - 200 - (2000 + 1500));  // GatPoly to GatPoly, not channel to channel
  BOOST_TEST(c.check("CKA", "CKB", 20000).problem.find("gate poly") != std::string::npos);
  // Poly of CKB reaching down into half A without gating anything there: halves stay apart,
  // but the distance counts it.
  c.poly("CKB", {5000, 4000, 5160, 14000});
  r = c.check("CKA", "CKB", 2000);
  BOOST_TEST(r.problem == "");
  BOOST_TEST(std::abs(r.drain_nm - std::hypot(5000.0 - 1450, 4000.0 - 3500)) < 1e-6);  // corner to corner
  c.poly("CKB", {1600, 3000, 1760, 3500});  // poly beside CKA's gate, over no Activ
  BOOST_TEST(c.check("CKA", "CKB", 2000).problem.find("gate poly") != std::string::npos);
  // A net gating both halves, two nets gating one half, a net gating nothing.
  PairCell d;
  d.gate("CKA", 1000, 2000);
  d.gate("CKAN", 4000, 2000);
  d.gate("D", 7000, 2000);
  d.gate("D", 7000, 15000);
  d.poly("NC", {9000, 9000, 9160, 9500});
  BOOST_TEST(d.check("CKA", "CKAN", 100).problem.find("same half (gates)") != std::string::npos);
  BOOST_TEST(d.check("D", "CKA", 100).problem.find("D has gates in both halves") != std::string::npos);
  BOOST_TEST(d.check("CKA", "NC", 100).problem.find("NC gates no device") != std::string::npos);
  BOOST_TEST(d.check("CKA", "NONE", 100).problem.find("NONE gates no device") != std::string::npos);
}

// Cross lines: a transmission gate N1 (homed in half A) -> S4 (homed in half B) placed in
// half B. Its N1 terminal is exempt for the halves only, never for the spacing.
BOOST_AUTO_TEST_CASE(pairs_cross) {
  PairCell c;
  c.strip(1000, 2000, {"N1", "C3N"});                 // N1's home: CE3 in half A
  c.strip(1000, 15000, {"X2", "SBN"});                // X2 in half B
  c.strip(5000, 15000, {"N1", "S4", "GN1"}, "CKB");   // TGB (N1 - S4), then S4 shared with SIB2
  // Without the cross line N1 lies in both halves.
  BOOST_TEST(c.check("X2", "N1", 2000).problem.find("N1 has diffusion in both halves") != std::string::npos);
  auto r = c.check({{"cross", "N1", "S4"}, {"X2", "N1", "2000"}});
  BOOST_TEST(r[0].problem == "");
  BOOST_TEST(r[0].devices == 1);
  BOOST_TEST(r[0].half_a == 0);
  BOOST_TEST(r[0].half_b == 1);
  BOOST_TEST(r[0].note == "N1: 1 region exempt as terminal of cross N1-S4");  // S4's region is shared: not exempt
  BOOST_TEST(r[1].problem == "");
  BOOST_TEST(r[1].half_b == 0);
  BOOST_TEST(r[1].note == "N1: 1 region exempt as terminal of cross N1-S4");
  BOOST_TEST(r[1].drain_nm == 5000.0 - 2000);  // X2 to N1's exempt terminal, not to its home in half A
  r = c.check({{"cross", "N1", "S4"}, {"X2", "N1", "3001"}});
  BOOST_TEST(r[1].problem.find("X2 and N1 drains 3.000000 um apart, below 3.001") != std::string::npos);
  // A cross line naming two nodes no device joins (Y only gates).
  c.strip(1000, 5000, {"Y", "C1N"});
  c.strip(1000, 11000, {"S5", "VSS"});
  r = c.check({{"cross", "Y", "S5"}});
  BOOST_TEST(r[0].problem == "cross Y S5: no device connects Y and S5 by source/drain");
  // The exempt terminal shared with another device (CE3's NMOS beside TGB): not exempt.
  PairCell d;
  d.strip(1000, 2000, {"N1", "C3N"});
  d.strip(1000, 15000, {"X2", "SBN"});
  d.strip(5000, 15000, {"C3N", "N1", "S4", "GN1"});
  r = d.check({{"cross", "N1", "S4"}, {"X2", "N1", "2000"}});
  BOOST_TEST(r[0].problem == "cross N1 S4: node N1 has diffusion in both halves (N1: 1 region at a cross device shared with another device, not exempt)");
  BOOST_TEST(r[0].note == "");
  BOOST_TEST(r[1].problem.find("N1 has diffusion in both halves") != std::string::npos);
  // A node with only exempt diffusion (S4 only TGB's terminal): no home half.
  PairCell e;
  e.strip(1000, 2000, {"N1", "C3N"});
  e.strip(5000, 15000, {"N1", "S4"});
  r = e.check({{"cross", "N1", "S4"}});
  BOOST_TEST(r[0].problem == "cross N1 S4: node S4 has only exempt diffusion (no home half)");
  // Both homed in one half: nothing crosses.
  PairCell f;
  f.strip(1000, 2000, {"P", "Q", "R"});
  f.strip(6000, 2000, {"P", "R"});
  r = f.check({{"cross", "P", "Q"}});
  BOOST_TEST(r[0].problem == "cross P Q: P and Q are in the same half (A): nothing crosses");
}

BOOST_AUTO_TEST_CASE(pairs_file_cross_line) {
  auto dir = std::filesystem::temp_directory_path() / ("tuffslice_pairs_test." + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  auto f = (dir / "pairs").string();
  std::ofstream(f) << "# c\ncross N1 S4\nX2 N1 2.0\n";
  auto v = cells::read_pairs(f);
  BOOST_TEST(v.size() == 2u);
  BOOST_TEST(v[0].cross);
  BOOST_TEST(v[0].a == "N1");
  BOOST_TEST(v[0].b == "S4");
  BOOST_TEST(v[0].line == 2);
  BOOST_TEST(!v[1].cross);
  BOOST_TEST(v[1].min_nm == 2000);
  for (const char* bad : {"cross N1\n", "cross N1 S4 2.0\n", "cross N1 N1\n"}) {
    std::ofstream(f) << bad;
    BOOST_CHECK_EXCEPTION(cells::read_pairs(f), std::runtime_error,
                          [](const std::runtime_error& x) { return std::string(x.what()).find(":1: want: cross NODE_P NODE_Q") != std::string::npos; });
  }
  std::filesystem::remove_all(dir);
}

// ---------------------------------------------------------------- slices
static double min_pair_distance(const std::vector<geom::Shape>& shapes, int a, int b) {
  double best = 1e18;
  for (const auto& s : shapes)
    for (const auto& t : shapes)
      if (s.net == a && t.net == b) best = std::min(best, geom::distance(s.r, t.r));
  return best;
}

BOOST_AUTO_TEST_CASE(router_keeps_a_pair_apart) {
  // Nets A and B run left-right 1 um apart when nothing keeps them apart; as a pair with a
  // 1.2 um minimum, every shape of the one keeps 1.2 um from every shape of the other (A
  // goes round B's pins), on any layer, routed and fixed shapes alike.
  using geom::Layer;
  using geom::Rect;
  auto pad = [](tech::Coord x, tech::Coord y) { return Rect{x - 80, y - 80, x + 80, y + 80}; };
  auto run = [&](bool pair) {
    route::Params p = test_params();
    std::vector<tech::Coord> g;
    for (tech::Coord v = 500; v <= 4500; v += 250) g.push_back(v);
    route::Router r(p, g, g);
    std::vector<route::Net> nets{{0, "A", {{pad(500, 2000)}, {pad(4500, 2000)}}, {}}, {1, "B", {{pad(1750, 3000)}, {pad(3250, 3000)}}, {}}};
    std::vector<geom::Shape> fixed;
    for (const auto& n : nets)
      for (const auto& t : n.terminals) fixed.push_back({Layer::Metal1, t[0], n.id});
    for (const auto& f : fixed) r.add_fixed(f);
    if (pair) r.add_pair(0, 1, 1200);
    auto shapes = r.route(nets);
    check_routed(fixed, shapes, p, {"A", "B"});
    shapes.insert(shapes.end(), fixed.begin(), fixed.end());
    return min_pair_distance(shapes, 0, 1);
  };
  double loose = run(false), kept = run(true);
  BOOST_TEST(loose < 1200.0);  // the case is not trivially apart
  BOOST_TEST(kept >= 1200.0);
}

BOOST_AUTO_TEST_CASE(router_pair_too_close_is_an_error_naming_the_net) {
  // B's terminal lies within the pair minimum of A's fixed pin: no element at B's terminal
  // may be taken, so the router fails and says which net, where, and that the pair blocks it.
  using geom::Layer;
  using geom::Rect;
  route::Params p = test_params();
  std::vector<tech::Coord> g;
  for (tech::Coord v = 500; v <= 4000; v += 500) g.push_back(v);
  route::Router r(p, g, g);
  auto pad = [](tech::Coord x, tech::Coord y) { return Rect{x - 80, y - 80, x + 80, y + 80}; };
  std::vector<route::Net> nets{{0, "A", {{pad(500, 500)}, {pad(4000, 500)}}, {}}, {1, "B", {{pad(1000, 1000)}, {pad(4000, 4000)}}, {}}};
  for (const auto& n : nets)
    for (const auto& t : n.terminals) r.add_fixed({Layer::Metal1, t[0], n.id});
  r.add_pair(0, 1, 1000);
  r.name_nets({"A", "B"});
  std::string e = error_of([&] { r.route(nets); });
  // A's first pin and B's first pin lie within the minimum of each other: whichever net the
  // router takes first is named, with the pair minimum to the other.
  BOOST_TEST_MESSAGE(e);
  BOOST_TEST((e.find("net A: no path") != std::string::npos || e.find("net B: no path") != std::string::npos));
  BOOST_TEST((e.find("the pair minimum 1.000 um to B") != std::string::npos || e.find("the pair minimum 1.000 um to A") != std::string::npos));
  BOOST_TEST(error_of([&] { r.add_pair(0, 0, 100); }).find("two different nets") != std::string::npos);
}

BOOST_AUTO_TEST_CASE(pad_width_from_the_io_lef) {
  auto k = tech::Kit::load_from(FAKE);
  BOOST_TEST(tile::pad_width(k) == 60000);  // tests/cases/fakekit's IO LEF: 60 um pads
  // Pads of two widths: an error naming the file.
  auto dir = std::filesystem::temp_directory_path() / ("tuff_io_" + std::to_string(::getpid()));
  std::filesystem::remove_all(dir);
  std::filesystem::copy(FAKE, dir, std::filesystem::copy_options::recursive);
  {
    std::ofstream f(dir / "libs.ref/sg13g2_io/lef/sg13g2_io.lef", std::ios::app);
    f << "MACRO sg13g2_IOPadWide\n  SIZE 70 BY 120 ;\nEND sg13g2_IOPadWide\n";
  }
  auto k2 = tech::Kit::load_from(dir.string());
  std::string e = error_of([&] { tile::pad_width(k2); });
  BOOST_TEST(e.find("IO pad widths differ") != std::string::npos);
  std::filesystem::remove(dir / "libs.ref/sg13g2_io/lef/sg13g2_io.lef");
  e = error_of([&] { tile::pad_width(k2); });
  BOOST_TEST(e.find("sg13g2_io.lef") != std::string::npos);
  std::filesystem::remove_all(dir);
}

BOOST_AUTO_TEST_CASE(slice_readers_name_file_and_line) {
  auto dir = std::filesystem::temp_directory_path() / ("tuff_slice_" + std::to_string(::getpid()));
  std::filesystem::create_directories(dir);
  auto write = [&](const std::string& name, const std::string& text) {
    std::ofstream(dir / name) << text;
    return (dir / name).string();
  };
  auto nl = tile::read_netlist(write("ok.spice", "* ok\n.subckt s A B VDD VSS\nX1 A B VDD VSS hvbuf_x2\n+\n.ends\n"), "s");
  BOOST_TEST(nl.insts.size() == 1u);
  BOOST_TEST(nl.insts[0].cell == "hvbuf_x2");
  std::string e = error_of([&] { tile::read_netlist(write("m.spice", ".subckt s A\nM1 A A A A nmos\n.ends\n"), "s"); });
  BOOST_TEST(e.find("m.spice:2:") != std::string::npos);
  e = error_of([&] { tile::read_netlist(write("p.spice", ".subckt s A\nX1 A hvinv_x1 w=1u\n.ends\n"), "s"); });
  BOOST_TEST(e.find("p.spice:2:") != std::string::npos);
  e = error_of([&] { tile::read_netlist(write("n.spice", ".subckt s A\nX1 A B hvinv_x1\n"), "s"); });
  BOOST_TEST(e.find("no .ends") != std::string::npos);
  e = error_of([&] { tile::read_floorplan(write("fp1", "rows 2\ncolumn X1\nport A sideways 1\n")); });
  BOOST_TEST(e.find("fp1:3:") != std::string::npos);
  e = error_of([&] { tile::read_floorplan(write("fp2", "rows 2\nchannel 2\ncolumn X1\n")); });
  BOOST_TEST(e.find("channel row 2") != std::string::npos);
  e = error_of([&] { tile::read_floorplan(write("fp3", "rows 2\ncolumn X1\nbogus 1\n")); });
  BOOST_TEST(e.find("fp3:3: unknown statement") != std::string::npos);
  e = error_of([&] { tile::read_slice_list(write("list", "a f\na g\n")); });
  BOOST_TEST(e.find("list:2: slice a listed twice") != std::string::npos);
  std::filesystem::remove_all(dir);
}
