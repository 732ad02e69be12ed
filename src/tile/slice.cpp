#include "tile/slice.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cells/assembly.hpp"
#include "cells/pairs.hpp"
#include "tech/lines.hpp"

namespace tile {

using geom::Layer;
using geom::Rect;
using geom::Shape;

// ---------------------------------------------------------------- input files
std::vector<SliceEntry> read_slice_list(const std::string& path) {
  std::vector<SliceEntry> out;
  tech::for_each_line(path, "slice list missing: " + path, [&](std::istringstream& is, const std::string& where, int) {
    SliceEntry e;
    std::string extra;
    if (!(is >> e.name >> e.folder) || (is >> extra)) throw std::runtime_error(where + "want: name folder");
    for (const auto& o : out)
      if (o.name == e.name) throw std::runtime_error(where + "slice " + e.name + " listed twice");
    out.push_back(e);
  });
  if (out.empty()) throw std::runtime_error(path + ": no slice listed");
  return out;
}

const SliceEntry& find_slice(const std::vector<SliceEntry>& list, const std::string& name, const std::string& path) {
  for (const auto& e : list)
    if (e.name == name) return e;
  throw std::runtime_error("unknown slice '" + name + "' (not in " + path + ")");
}

const Instance* Netlist::find(const std::string& inst) const {
  for (const auto& i : insts)
    if (i.name == inst) return &i;
  return nullptr;
}

Netlist read_netlist(const std::string& path, const std::string& name) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("slice netlist missing: " + path);
  // Statements with their first line; '+' continues the previous one.
  std::vector<std::pair<int, std::string>> st;
  std::string line;
  for (int n = 1; std::getline(f, line); ++n) {
    auto sc = line.find(';');
    if (sc != std::string::npos) line.resize(sc);
    auto b = line.find_first_not_of(" \t\r");
    if (b == std::string::npos || line[b] == '*') continue;
    if (line[b] == '+') {
      if (st.empty()) throw std::runtime_error(path + ":" + std::to_string(n) + ": continuation without a statement");
      st.back().second += " " + line.substr(b + 1);
    } else {
      st.push_back({n, line.substr(b)});
    }
  }
  Netlist nl;
  nl.file = path;
  bool in = false, found = false;
  for (const auto& [n, s] : st) {
    std::istringstream is(s);
    std::vector<std::string> t;
    for (std::string w; is >> w;) t.push_back(w);
    std::string where = path + ":" + std::to_string(n) + ": ";
    std::string k = t[0];
    std::transform(k.begin(), k.end(), k.begin(), [](unsigned char c) { return std::tolower(c); });
    if (k == ".subckt") {
      if (t.size() < 2) throw std::runtime_error(where + ".subckt without a name");
      if (in) throw std::runtime_error(where + ".subckt inside a subcircuit");
      in = t[1] == name;
      if (in) {
        if (found) throw std::runtime_error(where + "subcircuit " + name + " defined twice");
        found = true;
        nl.name = name;
        nl.ports.assign(t.begin() + 2, t.end());
      }
    } else if (k == ".ends") {
      in = false;
    } else if (!in) {
      continue;
    } else if (k[0] == 'x') {
      if (t.size() < 3) throw std::runtime_error(where + "want: Xname net ... CELL");
      for (const auto& w : t)
        if (w.find('=') != std::string::npos) throw std::runtime_error(where + "instance " + t[0] + ": parameters are not allowed in a slice netlist");
      Instance i{t[0], t.back(), std::vector<std::string>(t.begin() + 1, t.end() - 1), n};
      if (nl.find(i.name)) throw std::runtime_error(where + "instance " + i.name + " defined twice");
      nl.insts.push_back(i);
    } else {
      throw std::runtime_error(where + "only X instances of our cells belong in a slice netlist, not '" + t[0] + "'");
    }
  }
  if (!found) throw std::runtime_error(path + ": no subcircuit " + name);
  if (in) throw std::runtime_error(path + ": subcircuit " + name + " has no .ends");
  if (nl.insts.empty()) throw std::runtime_error(path + ": subcircuit " + name + " has no instances");
  return nl;
}

bool Floorplan::is_channel(int r) const { return std::find(channels.begin(), channels.end(), r) != channels.end(); }

Floorplan read_floorplan(const std::string& path) {
  Floorplan fp;
  fp.file = path;
  tech::for_each_line(path, "slice floorplan missing: " + path, [&](std::istringstream& is, const std::string& where, int n) {
    std::string kw;
    is >> kw;
    auto number = [&](const std::string& what) {
      int v;
      if (!(is >> v) || v < 0) throw std::runtime_error(where + kw + ": want " + what + " (a whole number, 0 or more)");
      return v;
    };
    auto rest = [&]() {
      std::string extra;
      if (is >> extra) throw std::runtime_error(where + kw + ": unexpected '" + extra + "'");
    };
    if (kw == "rows") {
      fp.rows = number("the number of rows");
      rest();
    } else if (kw == "gap") {
      fp.gap = number("fill sites between columns");
      rest();
    } else if (kw == "channel") {
      for (int r; is >> r;) fp.channels.push_back(r);
      if (fp.channels.empty()) throw std::runtime_error(where + "channel: want one or more row numbers");
    } else if (kw == "column") {
      std::vector<std::string> c;
      for (std::string w; is >> w;) c.push_back(w);
      if (c.empty()) throw std::runtime_error(where + "column: want one or more instances");
      fp.columns.push_back(c);
      fp.column_lines.push_back(n);
    } else if (kw == "port") {
      Port p;
      std::string side;
      if (!(is >> p.net >> side)) throw std::runtime_error(where + "port: want NET left|right|bottom|top TRACK");
      if (side != "left" && side != "right" && side != "bottom" && side != "top")
        throw std::runtime_error(where + "port: side must be left, right, bottom or top, not '" + side + "'");
      p.side = side[0] == 'l' ? 'l' : side[0] == 'r' ? 'r' : side[0] == 'b' ? 'b' : 't';
      p.track = number("a track number");
      rest();
      p.line = n;
      for (const auto& o : fp.ports)
        if (o.net == p.net) throw std::runtime_error(where + "port " + p.net + " given twice");
      fp.ports.push_back(p);
    } else {
      throw std::runtime_error(where + "unknown statement '" + kw + "' (rows, channel, gap, column, port)");
    }
  });
  if (fp.rows < 1) throw std::runtime_error(path + ": no 'rows N' (N >= 1)");
  for (int r : fp.channels)
    if (r >= fp.rows) throw std::runtime_error(path + ": channel row " + std::to_string(r) + " is not below 'rows " + std::to_string(fp.rows) + "'");
  if (fp.columns.empty()) throw std::runtime_error(path + ": no column");
  return fp;
}

Coord pad_width(const tech::Kit& kit) {
  std::string path = kit.dir() + "/libs.ref/sg13g2_io/lef/sg13g2_io.lef";
  std::ifstream f(path);
  if (!f) throw tech::KitError("kit file missing: " + path + " (the IO pad width is read from it)");
  std::string line, macro;
  std::map<std::string, double> width;
  while (std::getline(f, line)) {
    auto h = line.find('#');
    if (h != std::string::npos) line.resize(h);
    std::istringstream is(line);
    std::string kw;
    if (!(is >> kw)) continue;
    if (kw == "MACRO") is >> macro;
    else if (kw == "END") {
      std::string w;
      if (is >> w && w == macro) macro.clear();
    } else if (kw == "SIZE" && macro.rfind("sg13g2_IOPad", 0) == 0) {
      double w, hgt;
      std::string by;
      if (!(is >> w >> by >> hgt) || by != "BY") throw tech::KitError(path + ": cannot read SIZE of " + macro);
      width[macro] = w;
    }
  }
  if (width.empty()) throw tech::KitError(path + ": no sg13g2_IOPad* MACRO with a SIZE");
  double w0 = width.begin()->second;
  for (const auto& [m, w] : width)
    if (std::abs(w - w0) > 1e-9)
      throw tech::KitError(path + ": IO pad widths differ (" + width.begin()->first + " " + std::to_string(w0) + ", " + m + " " + std::to_string(w) + ")");
  return kit.snap_up_um(w0);
}

// ---------------------------------------------------------------- tiling and routing
namespace {

// A shape of a cell placed at x in row `r` (flipped rows mirrored about their centre line).
Rect place(const Rect& a, Coord x, Coord y0, Coord h, bool flip) {
  if (!flip) return a.moved(x, y0);
  return {a.x0 + x, y0 + h - a.y1, a.x1 + x, y0 + h - a.y0};
}

// A fill cell resized to width w: the edge strip (rails and wells narrowed to the part of
// the pad width that is no whole site) and, with rails_only, a channel row's rails (a row of
// no device needs no well: a well there would be tied to nothing). The fill's shapes have
// their edges on or outside its boundary; an edge inside it would not survive resizing.
cells::CellGeom resize_fill(const cells::CellGeom& fill, Coord w, const std::string& name, bool rails_only) {
  cells::CellGeom g = fill;
  g.name = name;
  g.width = w;
  g.labels.clear();
  g.pins.clear();
  if (rails_only)
    g.shapes.erase(std::remove_if(g.shapes.begin(), g.shapes.end(),
                                  [](const Shape& s) { return s.layer != Layer::Metal1 && s.layer != Layer::PrBoundary; }),
                   g.shapes.end());
  Coord d = fill.width - w;
  for (auto& s : g.shapes) {
    auto map = [&](Coord x) {
      if (x <= 0) return x;
      if (x >= fill.width) return x - d;
      throw std::runtime_error("fill cell " + fill.name + " has a shape edge inside its boundary: it cannot be resized into " + name);
    };
    s.r.x0 = map(s.r.x0);
    s.r.x1 = map(s.r.x1);
  }
  return g;
}

}  // namespace

Slice build_slice(const tech::Kit& kit, const tech::Row& row, const std::string& root, const SliceEntry& e,
                  const Library& lib, const Options& opt) {
  const CellSource& cell_of = lib.cell_of;
  const std::string dir = root + "/slices/" + e.folder + "/";
  Netlist nl = read_netlist(dir + e.folder + ".spice", e.name);
  Floorplan fp = read_floorplan(dir + "floorplan");
  const std::string pairs_path = dir + "pairs";
  auto pairs = cells::read_pairs(pairs_path);
  const route::Params R = route::kit_params(kit);
  Slice s;
  s.name = e.name;
  s.rows = fp.rows;
  s.width = pad_width(kit);
  s.height = row.height * fp.rows;
  const Coord H = row.height, W = s.width;
  const Coord nsites = W / row.site;
  const Coord E = nsites * row.site;
  s.strip = W - E;

  // Slice nets: ports first, then the instances' nets in order of appearance.
  auto net_id = [&](const std::string& n) {
    for (size_t i = 0; i < s.nets.size(); ++i)
      if (s.nets[i] == n) return static_cast<int>(i);
    s.nets.push_back(n);
    return static_cast<int>(s.nets.size()) - 1;
  };
  for (const auto& p : nl.ports) net_id(p);
  for (const char* p : {"VDD", "VSS"})
    if (std::find(nl.ports.begin(), nl.ports.end(), p) == nl.ports.end())
      throw std::runtime_error(nl.file + ": subcircuit " + nl.name + " has no port " + p);
  // Every instance: a cell of the list whose schematic port count matches.
  std::map<std::string, const cells::CellGeom*> geo;
  for (const auto& i : nl.insts) {
    const cells::CellGeom* g;
    try {
      g = &cell_of(i.cell);
    } catch (const std::exception& ex) {
      throw std::runtime_error(nl.file + ":" + std::to_string(i.line) + ": instance " + i.name + ": " + ex.what());
    }
    if (g->pins.size() != i.nets.size())
      throw std::runtime_error(nl.file + ":" + std::to_string(i.line) + ": instance " + i.name + " of " + i.cell + " connects " +
                               std::to_string(i.nets.size()) + " nets; the cell has " + std::to_string(g->pins.size()) + " ports");
    geo[i.name] = g;
    for (const auto& n : i.nets) net_id(n);
  }
  const int vdd = net_id("VDD"), vss = net_id("VSS");

  // ---- rows: the cell rows are one double-height band, its lower row unflipped
  std::vector<int> cell_rows;
  for (int r = 0; r < fp.rows; ++r)
    if (!fp.is_channel(r)) cell_rows.push_back(r);
  if (cell_rows.size() != 2 || cell_rows[1] != cell_rows[0] + 1)
    throw std::runtime_error(fp.file + ": the cell rows (those not in a channel) must be two adjacent rows, a double-height band");
  auto flipped = [&](int r) { return ((r - cell_rows[0]) % 2 + 2) % 2 == 1; };

  // ---- columns
  const cells::CellGeom& tap = cell_of(lib.tap);
  std::vector<const cells::CellGeom*> fills;
  for (const auto& n : lib.fills) fills.push_back(&cell_of(n));
  std::sort(fills.begin(), fills.end(), [](auto* a, auto* b) { return a->width > b->width; });
  if (fills.empty() || fills.back()->width != row.site) throw std::runtime_error("the cell list needs a one-site fill cell for the tiler");
  std::set<std::string> placed_inst;
  struct Col {
    std::vector<std::pair<int, const Instance*>> items;  // (row, instance)
    Coord w = 0;
  };
  std::vector<Col> cols;
  for (size_t c = 0; c < fp.columns.size(); ++c) {
    std::string where = fp.file + ":" + std::to_string(fp.column_lines[c]) + ": ";
    Col col;
    const auto& names = fp.columns[c];
    for (size_t k = 0; k < names.size(); ++k) {
      if (names[k] == ".") continue;
      const Instance* in = nl.find(names[k]);
      if (!in) throw std::runtime_error(where + "no instance " + names[k] + " in " + nl.file);
      if (!placed_inst.insert(in->name).second) throw std::runtime_error(where + "instance " + in->name + " placed twice");
      const cells::CellGeom* g = geo[in->name];
      if (g->rows == 2 && names.size() != 1) throw std::runtime_error(where + "a double-height instance (" + in->name + ") fills its column alone");
      if (k >= cell_rows.size()) throw std::runtime_error(where + "more single-height instances than cell rows");
      if (g->rows > 2) throw std::runtime_error(where + in->name + ": cells of more than two rows are not supported");
      col.items.push_back({cell_rows[k], in});
      col.w = std::max(col.w, g->width);
    }
    if (col.items.empty()) throw std::runtime_error(where + "an empty column");
    cols.push_back(col);
  }
  for (const auto& i : nl.insts)
    if (!placed_inst.count(i.name)) throw std::runtime_error(fp.file + ": instance " + i.name + " of " + nl.file + " is in no column");

  // ---- placement, left to right, with taps by the row's tap spacing
  const Coord limit = static_cast<Coord>(std::llround(row.tap_spacing_um * 1000.0));
  std::vector<Coord> cursor(fp.rows, 0);
  auto put = [&](const cells::CellGeom* g, const std::string& inst, Coord x, int r) {
    s.placed.push_back({g, inst, x, r, g->rows == 1 && flipped(r)});
  };
  auto fill_to = [&](int r, Coord x) {  // hvfill from the row's cursor to x, widest first
    Coord c = cursor[r];
    while (c < x) {
      const cells::CellGeom* f = nullptr;
      for (auto* g : fills)
        if (c + g->width <= x) { f = g; break; }
      if (!f) throw std::runtime_error("tiler: a gap of " + std::to_string(x - c) + " nm is no whole number of sites");
      put(f, "", c, r);
      c += f->width;
    }
    cursor[r] = std::max(cursor[r], x);
  };
  auto taps_at = [&](Coord x) {
    for (int r : cell_rows) {
      fill_to(r, x);
      put(&tap, "", x, r);
      cursor[r] = x + tap.width;
    }
  };
  Coord x = 0, run = 0;
  taps_at(x);
  x += tap.width;
  const Coord gap = row.site * fp.gap;
  for (size_t c = 0; c < cols.size(); ++c) {
    if (cols[c].w + gap > limit)
      throw std::runtime_error(fp.file + ":" + std::to_string(fp.column_lines[c]) + ": column wider than the tap spacing");
    if (run + gap + cols[c].w > limit) {
      taps_at(x);
      x += tap.width;
      run = 0;
    }
    x += gap;
    run += gap;
    for (const auto& [r, in] : cols[c].items) {
      const cells::CellGeom* g = geo[in->name];
      fill_to(r, x);
      put(g, in->name, x, r);
      for (int k = 0; k < g->rows; ++k) cursor[r + k] = x + g->width;
    }
    x += cols[c].w;
    run += cols[c].w;
  }
  // Trailing fill: the next slice's first tap sits at W.
  while (run + (W - x) > limit) {
    Coord xt = std::min(x + ((limit - run) / row.site) * row.site, E - tap.width);
    if (xt < x) throw std::runtime_error(fp.file + ": no room for a tap before the right edge");
    taps_at(xt);
    x = xt + tap.width;
    run = 0;
  }
  if (x > E || *std::max_element(cursor.begin(), cursor.end()) > E)
    throw std::runtime_error(fp.file + ": the columns need more than the pad width of " + std::to_string(W / 1000.0) + " um");
  for (int r : cell_rows) fill_to(r, E);
  if (s.strip > 0) {
    s.edge = resize_fill(*fills.back(), s.strip, s.name + "_edge", false);
    for (int r : cell_rows) s.placed.push_back({&s.edge, "", E, r, flipped(r)});
  }
  if (!fp.channels.empty()) {
    s.channel = resize_fill(*fills.back(), W, s.name + "_channel", true);
    for (int r : fp.channels) s.placed.push_back({&s.channel, "", 0, r, flipped(r)});
  }

  // ---- fixed shapes, with slice net ids
  std::vector<Shape> fixed;
  // Terminal groups per net: one per instance pin (all Metal1 of the cell's port net).
  std::map<int, std::vector<std::vector<Rect>>> groups, groups_m2;  // Metal1 and Metal2 of each group
  for (const auto& p : s.placed) {
    const cells::CellGeom& g = *p.cell;
    const Instance* in = p.inst.empty() ? nullptr : nl.find(p.inst);
    std::vector<int> map(g.nets.size(), -1);
    for (size_t n = 0; n < g.nets.size(); ++n) {
      auto pin = std::find(g.pins.begin(), g.pins.end(), g.nets[n]);
      if (in && pin != g.pins.end()) map[n] = net_id(in->nets[pin - g.pins.begin()]);
      else if (in) map[n] = net_id(in->name + "/" + g.nets[n]);
      else if (g.nets[n] == "VDD") map[n] = vdd;
      else if (g.nets[n] == "VSS") map[n] = vss;
      else map[n] = net_id(g.name + "@" + std::to_string(p.x) + "/" + g.nets[n]);
    }
    const Coord y0 = p.row * H, h = g.rows * H;
    std::map<int, std::vector<Rect>> m1, m2;
    for (const auto& sh : g.shapes) {
      Shape t{sh.layer, place(sh.r, p.x, y0, h, p.flip), sh.net >= 0 ? map[sh.net] : -1};
      if (t.layer == Layer::PrBoundary) continue;
      fixed.push_back(t);
      if (in && (t.layer == Layer::Metal1 || t.layer == Layer::Metal2) && t.net >= 0 && t.net != vdd && t.net != vss &&
          std::find(g.pins.begin(), g.pins.end(), g.nets[sh.net]) != g.pins.end())
        (t.layer == Layer::Metal1 ? m1 : m2)[t.net].push_back(t.r);
    }
    for (auto& [net, rs] : m1) {
      groups[net].push_back(rs);
      groups_m2[net].push_back(m2[net]);
    }
  }

  // ---- ports: stubs to the slice edges
  std::vector<Coord> tracks;  // channel tracks (Metal1 centre lines), bottom to top
  for (int r : fp.channels) {
    Coord lo = r * H + row.rail_w / 2 + R.m1_s + R.m1_w / 2, hi = (r + 1) * H - row.rail_w / 2 - R.m1_s - R.m1_w / 2;
    for (Coord y = r * H; y <= (r + 1) * H; y += row.m1_pitch)
      if (y >= lo && y <= hi) tracks.push_back(y);
  }
  std::sort(tracks.begin(), tracks.end());
  const Coord m2x0 = row.site / 2;  // Metal2 tracks at the sites' centres
  const Coord hv = R.via / 2;
  for (const auto& p : fp.ports) {
    std::string where = fp.file + ":" + std::to_string(p.line) + ": port " + p.net + ": ";
    if (std::find(nl.ports.begin(), nl.ports.end(), p.net) == nl.ports.end())
      throw std::runtime_error(where + "not a port of " + nl.name + " in " + nl.file);
    int id = net_id(p.net);
    std::vector<Rect> term;
    Shape pin{};
    if (p.side == 'l' || p.side == 'r') {
      if (p.track >= static_cast<int>(tracks.size()))
        throw std::runtime_error(where + "channel track " + std::to_string(p.track) + " does not exist (" + std::to_string(tracks.size()) + " tracks)");
      Coord y = tracks[p.track], len = 3 * row.m2_pitch;
      Rect r = p.side == 'l' ? Rect{0, y - R.m1_w / 2, len, y + R.m1_w / 2} : Rect{W - len, y - R.m1_w / 2, W, y + R.m1_w / 2};
      pin = {Layer::Metal1, r, id};
      term.push_back(r);
    } else {
      Coord xc = m2x0 + p.track * row.m2_pitch;
      if (xc + R.m2_w > W) throw std::runtime_error(where + "Metal2 track " + std::to_string(p.track) + " lies outside the slice");
      if (tracks.empty()) throw std::runtime_error(where + "a bottom or top port needs a channel row");
      bool bottom = p.side == 'b';
      if ((bottom && !fp.is_channel(0)) || (!bottom && !fp.is_channel(fp.rows - 1)))
        throw std::runtime_error(where + "the row at that edge is not a channel");
      Coord y = bottom ? tracks.front() : tracks.back();
      Coord m2w = std::max(hv + R.via_m2_side, R.m2_w / 2);
      Rect stub = bottom ? Rect{xc - R.m2_w / 2, 0, xc + R.m2_w / 2, y + hv + R.via_m2_end} : Rect{xc - R.m2_w / 2, y - hv - R.via_m2_end, xc + R.m2_w / 2, s.height};
      Rect via{xc - hv, y - hv, xc + hv, y + hv};
      Rect pad{xc - hv - R.via_m1_end, y - hv - R.via_m1_side, xc + hv + R.via_m1_end, y + hv + R.via_m1_side};
      Rect land{xc - m2w, y - hv - R.via_m2_end, xc + m2w, y + hv + R.via_m2_end};
      s.wires.push_back({Layer::Via1, via, id});
      s.wires.push_back({Layer::Metal1, pad, id});
      s.wires.push_back({Layer::Metal2, land, id});
      pin = {Layer::Metal2, stub, id};
      term.push_back(pad);
    }
    s.wires.push_back(pin);
    s.pins.push_back(pin);
    s.labels.push_back({pin.layer, (pin.r.x0 + pin.r.x1) / 2, (pin.r.y0 + pin.r.y1) / 2, p.net});
    groups[id].push_back(term);
    groups_m2[id].push_back({});
  }
  for (const auto& w : s.wires) fixed.push_back(w);

  // ---- power: every rail of a net is one terminal group, joined by the router
  for (int b = 0; b <= fp.rows; ++b) {
    Coord y = b * H;
    // The rail's net: below row b-1's top, above row b's bottom (VSS at an unflipped row's bottom).
    int r = b < fp.rows ? b : b - 1;
    bool at_bottom = b < fp.rows;
    int net = (flipped(r) == at_bottom) ? vdd : vss;
    groups[net].push_back({Rect{0, y - row.rail_w / 2, W, y + row.rail_w / 2}});
    groups_m2[net].push_back({});
    if (b <= 1) {  // a pin and a label for each power net, on the two rails of row 0
      s.pins.push_back({Layer::Metal1, groups[net].back().front(), net});
      s.labels.push_back({Layer::Metal1, W / 2, y, s.nets[net]});
    }
  }

  // ---- route
  route::Params p = R;
  // Routed metal keeps a whole space from the left and right edges (a neighbour's port stub
  // may touch its edge) and half a space from the top and bottom (rails are shared there).
  p.m1_region = {R.m1_s, -row.rail_w / 2, W - R.m1_s, s.height + row.rail_w / 2};
  p.m2_region = {R.m2_s, kit.snap_up(R.m2_s / 2), W - R.m2_s, s.height - kit.snap_up(R.m2_s / 2)};
  p.via_cost = 2 * row.m1_pitch;
  p.via_yx = true;  // the cells' vertical Metal1 pins take a Via1 with its Metal1 pad along y
  // The kit's directions: Metal1 horizontal, Metal2 vertical. Between the cells Metal2 is the
  // vertical layer at the price of Metal1's x steps; a Metal1 step along y costs as a Metal2
  // step does in the cells (3).
  p.m2_cost_num = 1;
  p.m1y_cost_num = 3;
  std::vector<Coord> xs, ys;
  for (Coord xx = m2x0; xx < W; xx += row.m2_pitch) xs.push_back(xx);
  for (Coord yy = 0; yy <= s.height; yy += row.m1_pitch) ys.push_back(yy);
  const std::vector<Coord> track_x = xs, track_y = ys;
  auto on_grid = [&](Coord v) { return v - v % kit.grid(); };
  std::vector<route::Net> nets;
  for (auto& [id, gs] : groups) {
    if (gs.size() < 2) continue;
    nets.push_back({id, s.nets[id], gs, groups_m2[id]});
    if (id == vdd || id == vss) continue;  // rails: any grid node on them
    // Grid lines through a pin that no track crosses or that is narrower than a Via1's Metal1
    // pad: its centre, and for a narrow Metal1 pin the via centres that put the pad (either
    // orientation) flush with the pin's ends (it may take a via only off its centre line).
    // Each line runs the whole slice, so only these are added.
    const Coord up = kit.grid() - 1;
    auto crossed = [](const std::vector<Coord>& tracks, Coord lo, Coord hi) {
      auto it = std::lower_bound(tracks.begin(), tracks.end(), lo);
      return it != tracks.end() && *it <= hi;
    };
    for (const auto* gg : {&gs, &groups_m2[id]})
      for (const auto& g : *gg)
        for (const auto& r : g) {
          bool m1 = gg == &gs;
          const Coord pad = 2 * (hv + R.via_m1_end);  // the longer side of a Via1's Metal1 pad
          if (!crossed(track_x, r.x0, r.x1) || (m1 && r.w() < pad)) {
            xs.push_back(on_grid((r.x0 + r.x1) / 2));
            for (Coord h : {hv + R.via_m1_end, hv + R.via_m1_side})
              if (m1 && r.w() < 2 * h) {
                xs.push_back(on_grid(r.x0 + h + up));
                xs.push_back(on_grid(r.x1 - h));
              }
          }
          if (!crossed(track_y, r.y0, r.y1) || (m1 && r.h() < pad)) {
            ys.push_back(on_grid((r.y0 + r.y1) / 2));
            for (Coord h : {hv + R.via_m1_end, hv + R.via_m1_side})
              if (m1 && r.h() < 2 * h) {
                ys.push_back(on_grid(r.y0 + h + up));
                ys.push_back(on_grid(r.y1 - h));
              }
          }
        }
  }
  route::Router router(p, xs, ys);
  for (const auto& f : fixed) router.add_fixed(f);
  router.name_nets(s.nets);
  for (const auto& pr : pairs) {
    std::string where = pairs_path + ":" + std::to_string(pr.line) + ": ";
    if (pr.cross) throw std::runtime_error(where + "a 'cross' line has no meaning in a slice");
    for (const auto& n : {pr.a, pr.b})
      if (std::find(s.nets.begin(), s.nets.end(), n) == s.nets.end() || n.find('/') != std::string::npos)
        throw std::runtime_error(where + "net " + n + " is not a net of " + nl.file);
    char buf[160];
    std::snprintf(buf, sizeof buf, "%s %s %.3f", pr.a.c_str(), pr.b.c_str(), pr.min_nm / 1000.0);
    s.pair_lines.push_back(buf);
    router.add_pair(net_id(pr.a), net_id(pr.b), pr.min_nm);
  }
  auto t0 = std::chrono::steady_clock::now();
  std::vector<Shape> routed;
  try {
    routed = router.route(nets, opt.rounds);
  } catch (const std::exception& ex) {
    throw std::runtime_error("slice " + s.name + ": " + ex.what());
  }
  s.route_ms = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - t0).count();
  s.stats = router.stats();
  // Tidy the routed metal as the cells' builder does, per layer: diagonal jogs widened and
  // same-net notches narrower than the space closed, over the routed shapes and the cell
  // metal of the same net within a space of them (copied to the top level where it takes part).
  for (Layer l : {Layer::Metal1, Layer::Metal2}) {
    const Coord w = l == Layer::Metal1 ? R.m1_w : R.m2_w, space = l == Layer::Metal1 ? R.m1_s : R.m2_s;
    std::vector<Shape> part, others, keep;
    for (const auto& r : routed) (r.layer == l ? part : keep).push_back(r);
    std::set<int> routed_nets;
    for (const auto& r : part) routed_nets.insert(r.net);
    for (const auto& f : fixed) {
      if (f.layer != l) continue;
      bool joins = false;
      if (routed_nets.count(f.net))
        for (const auto& r : part)
          if (r.net == f.net && geom::distance(r.r, f.r) < static_cast<double>(space)) { joins = true; break; }
      (joins ? part : others).push_back(f);
    }
    const Rect& region = l == Layer::Metal1 ? p.m1_region : p.m2_region;
    geom::widen_jogs(part, l, w, space, region.x0, region.x1, &others);
    std::map<int, std::vector<Rect>> per;
    for (const auto& r : part) per[r.net].push_back(r.r);
    for (const auto& [net, rs] : per)
      for (const auto& r : geom::close_gaps(rs, kit.snap_up(space / 2))) keep.push_back({l, r, net});
    routed.swap(keep);
  }
  s.routed_nets = static_cast<int>(nets.size());
  // Labels of the routed nets that are no port: on their first Metal2 (else Metal1) shape.
  for (const auto& n : nets) {
    if (std::find(nl.ports.begin(), nl.ports.end(), n.name) != nl.ports.end()) continue;
    const Shape* best = nullptr;
    for (const auto& r : routed)
      if (r.net == n.id && (r.layer == Layer::Metal2 || r.layer == Layer::Metal1) && (!best || (best->layer != Layer::Metal2 && r.layer == Layer::Metal2)))
        best = &r;
    if (best) s.labels.push_back({best->layer, (best->r.x0 + best->r.x1) / 2, (best->r.y0 + best->r.y1) / 2, n.name});
  }
  s.wires.insert(s.wires.end(), routed.begin(), routed.end());
  for (const auto& pl : s.placed)
    if (!pl.inst.empty() && pl.cell->kind != cells::Kind::Tap && pl.cell->kind != cells::Kind::Fill)
      s.cell_area_um2 += (pl.cell->width / 1000.0) * (pl.cell->height / 1000.0);
  return s;
}

// ---------------------------------------------------------------- GDS
std::vector<gds::Structure> slice_structures(const Slice& s, const tech::Kit& kit) {
  std::vector<gds::Structure> out;
  if (s.strip > 0) out.push_back(cells::to_structure(s.edge, kit));
  if (!s.channel.name.empty()) out.push_back(cells::to_structure(s.channel, kit));
  gds::Structure top;
  top.name = s.name;
  for (const auto& p : s.placed) {
    gds::SRef ref;
    ref.cell = p.cell->name;
    ref.mirror_x = p.flip;
    ref.at = {p.x, p.flip ? (p.row + 1) * (s.height / s.rows) : p.row * (s.height / s.rows)};
    top.refs.push_back(ref);
  }
  auto emit = [&](const std::string& layer, const std::vector<Rect>& rs) { cells::add_boundaries(top, kit, layer, rs); };
  for (Layer l : {Layer::Metal1, Layer::Via1, Layer::Metal2}) {
    std::vector<Rect> rs;
    for (const auto& w : s.wires)
      if (w.layer == l) rs.push_back(w.r);
    emit(geom::kit_name(l), rs);
  }
  for (const auto& p : s.pins) emit(geom::pin_name(p.layer), {p.r});
  emit(geom::kit_name(Layer::PrBoundary), {Rect{0, 0, s.width, s.height}});
  for (const auto& lb : s.labels) {
    tech::LayerNum ln = kit.layer(geom::text_name(lb.layer));
    top.texts.push_back({ln.layer, ln.datatype, {lb.x, lb.y}, lb.text});
  }
  out.push_back(top);
  return out;
}

gds::Structure abut_pair(const Slice& s) {
  gds::Structure top;
  top.name = s.name + "_abut";
  for (int k = 0; k < 2; ++k) {
    gds::SRef ref;
    ref.cell = s.name;
    ref.at = {k * s.width, 0};
    top.refs.push_back(ref);
  }
  return top;
}

}  // namespace tile
