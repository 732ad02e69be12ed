// tuffgen: generate tuffslice cells as GDS from their schematics and recipes.
//
//   tuffgen [--root DIR] [--out DIR] [--times] [--counts] [CELL ...]
//   tuffgen [--root DIR] [--out DIR] --slice NAME
//
// With no CELL, every cell of cells/cells.list plus the abutment array. With --slice, the
// slice NAME of slices/slices.list, tiled and routed (src/tile/slice.hpp):
// OUT/slice/NAME.gds, OUT/slice/NAME_abut.gds (two slices abutted) and OUT/slice/NAME.tsv
// (its figures). The pair check's planted fault is not an option of this program: it is a
// patch applied to a copy of the source (tests/slice/nopair.patch, tests/slice/build_nopair.sh).
// Everything is built in memory first; files are written only when all cells built, each through a
// temporary name. Errors (bad input among them) are one line on stderr and exit status 2,
// as in the check scripts.
#include <sys/stat.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>

#include "cells/assembly.hpp"
#include "cells/builder.hpp"
#include "cells/cell_list.hpp"
#include "cells/pairs.hpp"
#include "cells/recipe.hpp"
#include "cells/schematic.hpp"
#include "views/lef.hpp"
#include "gds/gds_writer.hpp"
#include "tech/row.hpp"
#include "tech/tech.hpp"
#include "tile/slice.hpp"

namespace {

void mkdirs(const std::string& p) {
  std::string cur;
  for (size_t i = 0; i <= p.size(); ++i) {
    if (i == p.size() || p[i] == '/') {
      if (!cur.empty()) ::mkdir(cur.c_str(), 0755);
    }
    if (i < p.size()) cur.push_back(p[i]);
  }
  struct stat st;
  if (::stat(p.c_str(), &st) != 0) throw std::runtime_error("cannot create folder " + p);
}

int run(int argc, char** argv) {
  auto t0 = std::chrono::steady_clock::now();
  std::string root = ".", out = "build";
  std::vector<std::string> want;
  bool print_row = false, times = false, counts = false, show_pairs = false;
  std::string slice;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--row") print_row = true;
    else if (a == "--times") times = true;
    else if (a == "--counts") counts = true;
    else if (a == "--pairs") show_pairs = true;
    else if (a == "--slice" && i + 1 < argc) slice = argv[++i];
    else if (a == "--root" && i + 1 < argc) root = argv[++i];
    else if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "-h" || a == "--help") {
      std::cout << "usage: tuffgen [--root DIR] [--out DIR] [--row] [--times] [--counts] [--pairs] [CELL ...]\n"
                   "       tuffgen [--root DIR] [--out DIR] --slice NAME\n"
                   "  --slice NAME  tile and route slice NAME of slices/slices.list into OUT/slice/\n"
                   "  --row    print the row template derived from the kit's rules and tech/row.cfg, and stop\n"
                   "  --times  print the time each cell took to build (milliseconds)\n"
                   "  --counts print each cell's in-cell routing effort: rounds, A* searches, expansions\n"
                   "  --pairs  print every node pair's halves and distance as measured by the generator\n";
      return 0;
    } else if (!a.empty() && a[0] == '-') throw std::runtime_error("unknown option " + a);
    else want.push_back(a);
  }
  if (!slice.empty() && !want.empty()) throw std::runtime_error("--slice takes no cell names");
  auto list = cells::read_cell_list(root + "/cells/cells.list");
  std::vector<cells::CellEntry> sel;
  if (want.empty()) sel = list;
  else
    for (const auto& w : want) sel.push_back(cells::find_cell(list, w));  // throws on unknown names

  tech::Kit kit = tech::Kit::load();
  tech::Row row = tech::make_row(kit, root + "/tech/row.cfg");
  if (print_row) {
    auto um = [](tech::Coord v) { return v / 1000.0; };
    std::printf("site %.3f  height %.3f  rail %.3f  (Metal1 pitch %.3f, Metal2 pitch %.3f)\n", um(row.site), um(row.height),
                um(row.rail_w), um(row.m1_pitch), um(row.m2_pitch));
    std::printf("Activ edge margin %.3f  GatPoly edge margin %.3f\n", um(row.act_margin), um(row.poly_margin));
    std::printf("NMOS band %.3f..%.3f (%.3f)  PMOS band %.3f..%.3f (%.3f)\n", um(row.n_lo), um(row.n_hi), um(row.n_hi - row.n_lo),
                um(row.p_lo), um(row.p_hi), um(row.p_hi - row.p_lo));
    std::printf("NWell from %.3f  pSD from %.3f  gate contacts at %.3f / %.3f\n", um(row.nwell_lo), um(row.psd_lo), um(row.gate_y_n),
                um(row.gate_y_p));
    std::printf("overhang past the cell edge: NWell %.3f  pSD %.3f  ThickGateOx %.3f\n", um(row.ovh_nwell), um(row.ovh_psd), um(row.ovh_tgo));
    std::printf("Metal1 keeps %.3f from left/right edges and %.3f from the rail centre; taps every %.1f um at most\n", um(row.metal_edge),
                um(row.rail_keepout), row.tap_spacing_um);
    return 0;
  }
  cells::Context cx{kit, row};

  std::map<std::string, std::map<std::string, cells::Subckt>> sch;
  std::map<std::string, std::map<std::string, cells::Recipe>> rec;
  auto build = [&](const cells::CellEntry& e) {
    std::string dir = root + "/cells/" + e.family + "/" + e.family;
    if (!sch.count(e.family)) sch[e.family] = cells::read_spice(cells::family_file(root, e, ".spice"));
    if (!rec.count(e.family)) rec[e.family] = cells::read_recipes(cells::family_file(root, e, ".recipe"));
    auto s = sch[e.family].find(e.name);
    if (s == sch[e.family].end()) throw std::runtime_error(dir + ".spice: no subcircuit " + e.name);
    auto r = rec[e.family].find(e.name);
    if (r == rec[e.family].end()) throw std::runtime_error(dir + ".recipe: no recipe for " + e.name);
    cells::Recipe recipe = r->second;
    if (!recipe.like.empty()) {
      // `like CELL`: that cell's placement (from its own family folder).
      const cells::CellEntry* o = nullptr;
      for (const auto& c : list)
        if (c.name == recipe.like) o = &c;
      if (!o) throw std::runtime_error(recipe.file + ":" + std::to_string(recipe.line) + ": cell " + e.name + ": 'like " + recipe.like + "' names no cell of the cell list");
      std::string odir = root + "/cells/" + o->family + "/" + o->family;
      if (!rec.count(o->family)) rec[o->family] = cells::read_recipes(cells::family_file(root, *o, ".recipe"));
      auto orc = rec[o->family].find(o->name);
      if (orc == rec[o->family].end()) throw std::runtime_error(odir + ".recipe: no recipe for " + o->name);
      recipe = cells::resolve_like(recipe, orc->second);
    }
    cells::CellGeom g = cells::build_cell(cx, e, s->second, recipe);
    // Node pairs that must not be upset together: opposite halves, apart by their minimum.
    std::string pairs_file = root + "/cells/" + e.family + "/pairs";
    auto checked = cells::check_pairs(g, cells::read_pairs(pairs_file));
    if (show_pairs) {
      std::printf("tuffgen: %s %.2f x %.2f um\n", e.name.c_str(), g.width / 1000.0, g.height / 1000.0);
      for (const auto& pr : checked) {
        std::string verdict = pr.problem.empty() ? "ok" : pr.problem;
        if (!pr.note.empty()) verdict += " (" + pr.note + ")";
        if (pr.pair.cross)
          std::printf("tuffgen: cross %s %s/%s: %d devices, halves %d/%d (non-exempt diffusion), drains %.3f um: %s\n", e.name.c_str(),
                      pr.pair.a.c_str(), pr.pair.b.c_str(), pr.devices, pr.half_a, pr.half_b, pr.drain_nm / 1000.0, verdict.c_str());
        else
          std::printf("tuffgen: pair %s %s/%s: halves %d/%d, %s %.3f um (min %.3f): %s\n", e.name.c_str(), pr.pair.a.c_str(), pr.pair.b.c_str(),
                      pr.half_a, pr.half_b, pr.by_gate ? "gate poly" : "drains", pr.drain_nm / 1000.0, pr.pair.min_nm / 1000.0,
                      verdict.c_str());
      }
    }
    for (const auto& pr : checked)
      if (!pr.problem.empty()) throw std::runtime_error(pairs_file + ":" + std::to_string(pr.pair.line) + ": cell " + e.name + ": " + pr.problem);
    // Storage nodes and the nodes of the pairs are labelled (extraction and the GDS pair
    // check find them by name); pins are labelled already.
    auto nodes = cells::read_nodes(root + "/cells/" + e.family + "/nodes");
    for (const auto& pr : cells::read_pairs(pairs_file))
      for (const auto& n : {pr.a, pr.b})
        if (std::find(nodes.begin(), nodes.end(), n) == nodes.end() && std::find(g.pins.begin(), g.pins.end(), n) == g.pins.end())
          nodes.push_back(n);
    cells::label_nodes(g, nodes);
    return g;
  };

  if (!slice.empty()) {
    std::string list_path = root + "/slices/slices.list";
    auto slices = tile::read_slice_list(list_path);
    const tile::SliceEntry& se = tile::find_slice(slices, slice, list_path);
    std::map<std::string, cells::CellGeom> cache;
    tile::Library lib;
    lib.cell_of = [&](const std::string& name) -> const cells::CellGeom& {
      auto it = cache.find(name);
      if (it == cache.end()) it = cache.emplace(name, build(cells::find_cell(list, name))).first;
      return it->second;
    };
    for (const auto& c : list) {
      if (c.kind == cells::Kind::Tap && lib.tap.empty()) lib.tap = c.name;
      if (c.kind == cells::Kind::Fill) lib.fills.push_back(c.name);
    }
    if (lib.tap.empty()) throw std::runtime_error("cells/cells.list has no tap cell");
    tile::Options opt;
    std::printf("tiler: slice %s from slices/%s\n", se.name.c_str(), se.folder.c_str());
    std::fflush(stdout);
    tile::Slice s = tile::build_slice(kit, row, root, se, lib, opt);
    std::set<std::string> used;
    for (const auto& p : s.placed) used.insert(p.cell->name);
    std::vector<gds::Structure> ss;
    for (const auto& n : used)
      if (n != s.edge.name && n != s.channel.name) ss.push_back(cells::to_structure(cache.at(n), kit));
    for (auto& t : tile::slice_structures(s, kit)) ss.push_back(t);
    gds::Library one;
    one.structures = ss;
    std::vector<std::pair<std::string, gds::Library>> files;
    std::string base = out + "/slice/" + s.name;
    files.push_back({base + ".gds", one});
    gds::Library two = one;
    two.structures.push_back(tile::abut_pair(s));
    files.push_back({base + "_abut.gds", two});
    for (const auto& f : files) gds::serialise(f.second);  // fail before writing
    mkdirs(out + "/slice");
    for (const auto& f : files) gds::write_file(f.second, f.first);
    int cells_n = 0, taps = 0, fills = 0;
    for (const auto& p : s.placed) {
      if (!p.inst.empty()) ++cells_n;
      else if (p.cell->kind == cells::Kind::Tap) ++taps;
      else ++fills;
    }
    double w = s.width / 1000.0, h = s.height / 1000.0;
    std::printf("tiler: %s %.3f x %.3f um (%d rows), %d cells, %d taps, %d fill and edge pieces, utilisation %.1f %%\n", s.name.c_str(), w, h, s.rows,
                cells_n, taps, fills, 100.0 * s.cell_area_um2 / (w * h));
    std::printf("router: %d nets, grid %d x %d, %d rounds, %ld searches, %ld expansions, %.1f ms\n", s.routed_nets, s.stats.grid_x,
                s.stats.grid_y, s.stats.rounds, s.stats.searches, s.stats.expansions, s.route_ms);
    {
      std::string tsv = base + ".tsv";
      std::ofstream t(tsv + ".tmp");
      t << "# figure\tvalue (tuffgen --slice " << s.name << ")\n"
        << "width_um\t" << w << "\nheight_um\t" << h << "\narea_um2\t" << w * h << "\nrows\t" << s.rows << "\ncells\t" << cells_n
        << "\ntaps\t" << taps << "\nfill_pieces\t" << fills << "\ncell_area_um2\t" << s.cell_area_um2 << "\nutilisation_pct\t"
        << 100.0 * s.cell_area_um2 / (w * h) << "\nedge_strip_um\t" << s.strip / 1000.0 << "\nrouted_nets\t" << s.routed_nets << "\ngrid\t"
        << s.stats.grid_x << "x" << s.stats.grid_y << "\nrounds\t" << s.stats.rounds << "\nsearches\t" << s.stats.searches << "\nexpansions\t"
        << s.stats.expansions << "\nfirst_round_expansions\t" << s.stats.first_round_expansions << "\npair_forbidden\t" << s.stats.pair_forbidden
        << "\nroute_ms\t" << s.route_ms << "\n";
      for (const auto& l : s.pair_lines) t << "pair\t" << l << "\n";
      for (const auto& p : s.placed)
        if (!p.inst.empty()) t << "place\t" << p.inst << "\t" << p.cell->name << "\t" << p.x / 1000.0 << "\t" << p.row << "\n";
      for (const auto& p : s.placed)  // tap columns, by their place on the first cell row
        if (p.inst.empty() && p.cell->kind == cells::Kind::Tap && p.row == s.placed.front().row) t << "tap\t" << p.x / 1000.0 << "\n";
      t.close();
      if (!t || std::rename((tsv + ".tmp").c_str(), tsv.c_str()) != 0) throw std::runtime_error("cannot write " + tsv);
    }
    for (const auto& f : files) std::printf("tuffgen: wrote %s\n", f.first.c_str());
    return 0;
  }

  std::vector<cells::CellGeom> built;
  for (const auto& e : sel) {
    auto c0 = std::chrono::steady_clock::now();
    built.push_back(build(e));
    if (times)
      std::printf("tuffgen: %-12s %7.1f ms\n", e.name.c_str(), std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - c0).count());
    if (counts)
      std::printf("tuffgen: %-12s %d rounds %ld searches %ld expansions\n", built.back().name.c_str(), built.back().route_rounds,
                  built.back().route_searches, built.back().route_expansions);
  }
  // LEF of the shipped cells (whole-library runs only), from the same geometry.
  std::string lef;
  if (want.empty()) {
    std::vector<views::LefCell> lc;
    for (size_t i = 0; i < sel.size(); ++i) {
      if (!sel[i].shipped) continue;
      std::string v = cells::family_file(root, sel[i], ".v");
      lc.push_back({&built[i], &sch[sel[i].family].at(sel[i].name), views::verilog_directions(v, sel[i].name)});
    }
    lef = views::lef_text(lc, row);
  }
  cells::CellGeom tap = build(cells::find_cell(list, "hvtap"));
  // The cell that flanks device-less cells (tap, fill) in their context: devices, power pins only.
  cells::CellGeom probe = build(cells::find_cell(list, "hvdecap_8"));
  auto t1 = std::chrono::steady_clock::now();

  // Assemble every library before writing anything.
  std::vector<std::pair<std::string, gds::Library>> files;
  auto lib_of = [&](std::vector<gds::Structure> ss) {
    gds::Library l;
    l.structures = std::move(ss);
    return l;
  };
  gds::Structure tap_s = cells::to_structure(tap, kit);
  gds::Structure probe_s = cells::to_structure(probe, kit);
  std::vector<std::pair<std::string, std::string>> texts;  // context instance lists
  for (const auto& c : built) {
    gds::Structure cs = cells::to_structure(c, kit);
    files.push_back({out + "/gds/" + c.name + ".gds", lib_of({cs})});
    std::vector<std::string> inst;
    gds::Structure top = cells::context(c, tap, probe, row, inst);
    std::vector<gds::Structure> ctx;
    std::set<std::string> have;
    for (const auto& n : inst) {
      if (!have.insert(n).second) continue;
      ctx.push_back(n == c.name ? cs : n == tap.name ? tap_s : probe_s);
    }
    ctx.push_back(top);
    files.push_back({out + "/drc/" + c.name + ".gds", lib_of(ctx)});
    std::string list_text;
    for (const auto& n : inst) list_text += n + "\n";
    texts.push_back({out + "/drc/" + c.name + ".ctx", list_text});
  }
  if (want.empty()) {
    std::vector<gds::Structure> ss;
    std::vector<const cells::CellGeom*> ptrs;
    for (const auto& c : built) {
      ss.push_back(cells::to_structure(c, kit));
      ptrs.push_back(&c);
    }
    ss.push_back(cells::abut_array(ptrs, tap, row));
    files.push_back({out + "/gds/abut_array.gds", lib_of(ss)});
  }
  std::vector<std::vector<uint8_t>> check;
  for (const auto& f : files) check.push_back(gds::serialise(f.second));  // fail before writing

  mkdirs(out + "/gds");
  if (!lef.empty()) {
    mkdirs(out + "/views");
    std::string p = out + "/views/tuffslice_hv.lef";
    std::ofstream t(p + ".tmp");
    t << lef;
    t.close();
    if (!t || std::rename((p + ".tmp").c_str(), p.c_str()) != 0) throw std::runtime_error("cannot write " + p);
  }
  mkdirs(out + "/drc");
  for (const auto& f : files) gds::write_file(f.second, f.first);
  for (const auto& [path, text] : texts) {
    std::ofstream t(path + ".tmp");
    t << "# instances of the context, left to right (written by tuffgen; read by checks/cdl.py)\n" << text;
    t.close();
    std::rename((path + ".tmp").c_str(), path.c_str());
  }
  // Cell summary for the checks and reports.
  if (want.empty()) {
    std::string tsv = out + "/gds/cells.tsv";
    std::ofstream t(tsv + ".tmp");
    t << "# name\tkind\twidth_um\theight_um\tarea_um2\tdevices\n";
    for (const auto& c : built)
      t << c.name << '\t' << cells::kind_name(c.kind) << '\t' << c.width / 1000.0 << '\t' << c.height / 1000.0 << '\t'
        << (c.width / 1000.0) * (c.height / 1000.0) << '\t' << c.devices << '\n';
    t.close();
    std::rename((tsv + ".tmp").c_str(), tsv.c_str());
  }
  auto t2 = std::chrono::steady_clock::now();
  auto ms = [](auto a, auto b) { return std::chrono::duration<double, std::milli>(b - a).count(); };
  std::printf("tuffgen: %zu cells built in %.1f ms, %zu files written in %.1f ms\n", built.size(), ms(t0, t1), files.size(), ms(t1, t2));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "tuffgen: error: %s\n", e.what());
    return 2;
  }
}
