#include "cells/builder.hpp"

#include <algorithm>
#include <array>
#include <cstdlib>
#include <deque>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cells/connectivity.hpp"
#include "route/router.hpp"

namespace cells {

using geom::Label;
using geom::Layer;
using geom::Rect;
using geom::Shape;

int CellGeom::net(const std::string& n) {
  for (size_t i = 0; i < nets.size(); ++i)
    if (nets[i] == n) return static_cast<int>(i);
  nets.push_back(n);
  return static_cast<int>(nets.size() - 1);
}

namespace {

// Vias of a net kept off a region (from a piece that could not reach its minimum area).
struct ViaBlock {
  std::string net;
  Rect box;
};
struct SmallPiece : std::runtime_error {
  SmallPiece(const std::string& m, ViaBlock b) : std::runtime_error(m), block(std::move(b)) {}
  ViaBlock block;
};

// Rule values the builder uses, read once from the kit.
struct R {
  Coord cnt, cnt_s, cnt_act, cnt_poly, cnt_gate, act_s, act_c, gat_s, gat_s_hv, gat_ext, gat_d, l_n, l_p;
  Coord m1_w, m1_s, m1_end, m1_area_nm2, m2_area_nm2, v1, v1_s, v1_end, v1_side, m2_w, m2_s, m2_end, m2_side;
  Coord psd_tie_enc, psd_nact, psd_ngate, psd_nwact, psd_space, psd_cont;
  Coord end_ext;  // Activ past a gate edge to hold a contact column
  explicit R(const tech::Kit& k) {
    cnt = k.rule("Cnt_a");
    cnt_s = k.rule("Cnt_b");
    cnt_act = k.rule("Cnt_c");
    cnt_poly = k.rule("Cnt_d");
    cnt_gate = k.rule("Cnt_f");
    act_s = k.rule("Act_b");
    act_c = k.rule("Act_c");
    gat_s = k.rule("Gat_b");
    gat_s_hv = k.rule("Gat_b1");
    gat_ext = k.rule("Gat_c");
    gat_d = k.rule("Gat_d");
    l_n = k.rule("Gat_a3");
    l_p = k.rule("Gat_a4");
    m1_w = k.rule("M1_a");
    m1_s = k.rule("M1_b");
    m1_end = k.rule("M1_c1");
    m1_area_nm2 = static_cast<Coord>(k.rule_um("M1_d") * 1e6 + 0.5);
    m2_area_nm2 = static_cast<Coord>(k.rule_um("Mn_d") * 1e6 + 0.5);
    v1 = k.rule("V1_a");
    v1_s = k.rule("V1_b");
    v1_end = k.rule("V1_c1");
    v1_side = k.rule("V1_c");
    m2_side = k.lef_enclosure("Via1", true, false);  // Metal2 side enclosure of Via1: tech LEF
    m2_w = k.rule("Mn_a");
    m2_s = k.rule("Mn_b");
    m2_end = k.lef_enclosure("Via1", true, true);  // Metal2 end enclosure of Via1: tech LEF
    psd_tie_enc = k.rule("pSD_c1");
    psd_nact = k.rule("pSD_d");
    psd_ngate = k.rule("pSD_j1");
    psd_nwact = k.rule("pSD_d1");
    psd_space = k.rule("pSD_b");
    psd_cont = k.rule("Cnt_g2");
    end_ext = cnt_gate + cnt + cnt_act;
  }
};

std::string where(const Recipe& rc) { return rc.file + ":" + std::to_string(rc.line) + ": cell " + rc.cell + ": "; }

// Place a geometry rectangle given in a row's local frame (VSS at 0) into the cell.
Rect to_cell(const tech::Row& row, int k, const Rect& r) {
  if (k % 2 == 0) return r.moved(0, k * row.height);
  return r.mirrored_y(0).moved(0, (k + 1) * row.height);
}
Coord y_to_cell(const tech::Row& row, int k, Coord y) {
  return k % 2 == 0 ? k * row.height + y : (k + 1) * row.height - y;
}

class Builder {
 public:
  Builder(const Context& cx, const CellEntry& e, const Subckt& sch, const Recipe& rc, const std::vector<ViaBlock>& blocks)
      : cx_(cx), kit_(cx.kit), row_(cx.row), r_(cx.kit), e_(e), sch_(sch), rc_(rc), blocks_(blocks) {
    g_.name = e.name;
    g_.kind = e.kind;
    g_.rows = e.rows;
    g_.height = row_.height * e.rows;
    g_.pins = sch.ports;
    for (const auto& p : sch.ports) g_.net(p);
  }

  CellGeom build() {
    switch (e_.kind) {
      case Kind::Tap: tap(); break;
      case Kind::Fill: fill(); break;
      default: logic(); break;
    }
    finish();
    return g_;
  }

 private:
  // ---------------------------------------------------------------- common layers
  void add(Layer l, const Rect& r, int net = -1) { g_.shapes.push_back({l, r, net}); }

  int sites_for(Coord used) const {
    int s = static_cast<int>((used + row_.site - 1) / row_.site);
    return std::max(s, rc_.min_sites);
  }

  void frame(bool psd_in_pmos_half) {
    Coord W = g_.width;
    for (int k = 0; k < g_.rows; ++k) {
      add(Layer::NWell, to_cell(row_, k, {-row_.ovh_nwell, row_.nwell_lo, W + row_.ovh_nwell, row_.height + row_.ovh_nwell}));
      if (psd_in_pmos_half)
        add(Layer::pSD, to_cell(row_, k, {-row_.ovh_psd, row_.psd_lo, W + row_.ovh_psd, row_.height + row_.ovh_psd}));
    }
    add(Layer::ThickGateOx, {-row_.ovh_tgo, -row_.ovh_tgo, W + row_.ovh_tgo, g_.height + row_.ovh_tgo});
    add(Layer::PrBoundary, {0, 0, W, g_.height});
    // Rails on every row edge: VSS on even edges, VDD on odd ones.
    for (int k = 0; k <= g_.rows; ++k) {
      int net = g_.net(k % 2 == 0 ? "VSS" : "VDD");
      Coord y = k * row_.height;
      Rect rr{0, y - row_.rail_w / 2, W, y + row_.rail_w / 2};
      add(Layer::Metal1, rr, net);
      rails_.push_back({rr, net});
    }
  }

  // A column of contacts at x over [y0, y1] (centred) in row k's frame. Returns the
  // Metal1 strip over them in the same frame, or an invalid rect if no contact fits.
  // At most `max_n` contacts (0: as many as fit); with fewer than fit they sit at the `at_top`
  // end of the range (centred otherwise).
  Rect contact_column(int k, Coord x, Coord y0, Coord y1, int net, int max_n = 0, bool at_top = false) {
    Coord pitch = r_.cnt + r_.cnt_s;
    Coord span = y1 - y0;
    if (span < r_.cnt) return {};
    Coord n = (span + r_.cnt_s) / pitch;
    bool capped = max_n > 0 && n > max_n;
    if (capped) n = max_n;
    Coord used = n * r_.cnt + (n - 1) * r_.cnt_s;
    Coord start = y0 + kit_.snap_up((span - used) / 2);
    start -= (start - y0) % kit_.grid();
    if (capped) start = at_top ? y1 - used : y0;
    for (Coord i = 0; i < n; ++i) {
      Coord cy = start + i * pitch;
      add(Layer::Cont, to_cell(row_, k, {x - r_.cnt / 2, cy, x + r_.cnt / 2, cy + r_.cnt}), net);
    }
    return {x - r_.cnt / 2, start - r_.m1_end, x + r_.cnt / 2, start + used + r_.m1_end};
  }

  // ---------------------------------------------------------------- logic cells
  struct Slot {
    const Device* dev = nullptr;
    bool brk = false;    // diffusion break before this slot
    std::string left, right;  // diffusion nets left and right of the gate
  };
  struct Band {
    bool pmos = false;
    std::vector<Slot> slots;
  };

  std::vector<Slot> parse_line(const std::vector<std::string>& toks, bool pmos, std::set<std::string>& used) {
    std::vector<Slot> v;
    bool brk = true;
    for (const auto& t : toks) {
      if (t == "|") { brk = true; continue; }
      Slot s;
      s.brk = brk;
      brk = false;
      if (t == ".") {
        brk = true;  // an empty slot breaks the diffusion on both sides
        v.push_back(s);
        continue;
      }
      // NAME*K: the device drawn as K fingers of W/K, side by side, sharing diffusion.
      std::string name = t;
      int fingers = 1;
      auto star = t.find('*');
      if (star != std::string::npos) {
        name = t.substr(0, star);
        try {
          fingers = std::stoi(t.substr(star + 1));
        } catch (...) {
          fingers = 0;
        }
        if (fingers < 1) throw std::runtime_error(where(rc_) + "bad finger count in '" + t + "'");
      }
      const Device* d = sch_.device(name);
      if (!d) d = sch_.device("X" + name);
      if (!d) throw std::runtime_error(where(rc_) + "device " + name + " is not in " + sch_.file);
      if (d->pmos != pmos)
        throw std::runtime_error(where(rc_) + "device " + t + " is " + (d->pmos ? "PMOS" : "NMOS") + " but sits on the " + (pmos ? "p" : "n") + " line");
      if (!used.insert(d->name).second) throw std::runtime_error(where(rc_) + "device " + t + " placed twice");
      Coord lmin = pmos ? r_.l_p : r_.l_n;
      if (d->l < lmin || d->l < r_.l_n) throw std::runtime_error(where(rc_) + "device " + t + " L below the 3.3 V minimum");
      if (d->w % (fingers * kit_.grid())) throw std::runtime_error(where(rc_) + name + ": W does not split into " + std::to_string(fingers) + " fingers on the grid");
      for (int f = 0; f < fingers; ++f) {
        const Device* fd = d;
        if (fingers > 1) {
          fingers_.push_back(*d);
          fingers_.back().w = d->w / fingers;
          fingers_.back().name = d->name + "." + std::to_string(f + 1);
          fd = &fingers_.back();
        }
        Slot fs = s;
        fs.brk = f == 0 ? s.brk : false;
        fs.dev = fd;
        v.push_back(fs);
      }
    }
    return v;
  }

  // The recipe's `gate` line for a device, by its schematic name with or without the
  // leading X (fingers share their device's line).
  std::map<std::string, char>::const_iterator gate_track(const Device* d) const {
    std::string n = d->name.substr(0, d->name.find('.'));
    auto it = rc_.gate_track.find(n);
    if (it == rc_.gate_track.end() && !n.empty() && n[0] == 'X') it = rc_.gate_track.find(n.substr(1));
    return it;
  }

  // Choose each device's orientation so that neighbours in a run share their diffusion net.
  void orient(Band& b) {
    auto& s = b.slots;
    for (size_t i = 0; i < s.size(); ++i) {
      if (!s[i].dev) continue;
      const Device& d = *s[i].dev;
      bool cont = !s[i].brk && i > 0 && s[i - 1].dev;
      if (cont) {
        const std::string& need = s[i - 1].right;
        if (d.s == need) { s[i].left = d.s; s[i].right = d.d; }
        else if (d.d == need) { s[i].left = d.d; s[i].right = d.s; }
        else throw std::runtime_error(where(rc_) + d.name + " shares no diffusion net with its left neighbour (net " + need + "); break with '|'");
      } else {
        bool next = i + 1 < s.size() && s[i + 1].dev && !s[i + 1].brk;
        const Device* n = next ? s[i + 1].dev : nullptr;
        if (n && (d.d == n->s || d.d == n->d)) { s[i].left = d.s; s[i].right = d.d; }
        else if (n && (d.s == n->s || d.s == n->d)) { s[i].left = d.d; s[i].right = d.s; }
        else { s[i].left = d.s; s[i].right = d.d; }
      }
    }
  }

  void logic() {
    if (rc_.rows.size() != static_cast<size_t>(g_.rows))
      throw std::runtime_error(where(rc_) + "recipe has " + std::to_string(rc_.rows.size()) + " rows, the cell list says " + std::to_string(g_.rows));
    std::set<std::string> used;
    std::vector<std::array<Band, 2>> rows;
    for (const auto& rr : rc_.rows) {
      std::array<Band, 2> bands;
      bands[0].pmos = false;
      bands[1].pmos = true;
      bands[0].slots = parse_line(rr.n, false, used);
      bands[1].slots = parse_line(rr.p, true, used);
      size_t ns = std::max(bands[0].slots.size(), bands[1].slots.size());
      for (auto& b : bands) b.slots.resize(ns);  // a missing tail is empty slots
      // A slot empty in both lines is an empty gate column (spacing between devices, e.g.
      // between the two halves of a node pair): only between slots that hold a device.
      for (size_t i = 0; i < ns; ++i)
        if (!bands[0].slots[i].dev && !bands[1].slots[i].dev && (i == 0 || i + 1 == ns))
          throw std::runtime_error(where(rc_) + "row " + std::to_string(rr.index) + " slot " + std::to_string(i) +
                                   " is empty in both lines at the " + (i == 0 ? "left" : "right") +
                                   " end (an empty column only parts devices; use 'sites' to widen)");
      for (auto& b : bands) orient(b);
      rows.push_back(bands);
    }
    for (const auto& d : sch_.devices)
      if (!used.count(d.name)) throw std::runtime_error(where(rc_) + "device " + d.name + " of the schematic is not placed");
    g_.devices = static_cast<int>(sch_.devices.size());

    // Net use count decides which shared diffusions need a contact.
    std::map<std::string, int> uses;
    for (const auto& p : sch_.ports) uses[p] += 2;
    for (const auto& bands : rows)
      for (const auto& b : bands) {
        for (size_t i = 0; i < b.slots.size(); ++i) {
          const auto& s = b.slots[i];
          if (!s.dev) continue;
          uses[s.dev->g]++;
          bool shared_left = !s.brk && i > 0 && b.slots[i - 1].dev;
          if (!shared_left) uses[s.left]++;
          uses[s.right]++;
        }
      }

    // Gate x positions, per row; the cell is as wide as its widest row.
    std::vector<std::vector<Coord>> xs(rows.size());
    Coord used_w = 0;
    std::vector<Coord> row_w(rows.size(), 0);
    for (size_t k = 0; k < rows.size(); ++k) {
      auto& bands = rows[k];
      size_t ns = bands[0].slots.size();
      std::vector<Coord> L(ns, 0), x(ns, 0);
      for (size_t i = 0; i < ns; ++i) {
        for (const auto& b : bands)
          if (b.slots[i].dev) L[i] = std::max(L[i], b.slots[i].dev->l);
        if (!L[i]) L[i] = r_.l_n;  // an empty column: as wide as a gate of the least 3.3 V L
      }
      for (size_t i = 0; i < ns; ++i) {
        Coord xi = 0;
        if (i > 0) xi = x[i - 1] + (L[i - 1] + L[i]) / 2 + r_.gat_s;
        for (const auto& b : bands) {
          const auto& s = b.slots[i];
          if (!s.dev) continue;
          int j = static_cast<int>(i) - 1;
          while (j >= 0 && !b.slots[j].dev) --j;
          if (j < 0) {
            xi = std::max(xi, row_.act_margin + r_.end_ext + L[i] / 2);
          } else if (!s.brk) {
            bool contact = uses[s.left] > 1;
            Coord gap = contact ? 2 * r_.cnt_gate + r_.cnt : r_.gat_s_hv;
            // An uncontacted node between devices of different W steps its Activ Gat.d
            // past the narrow gate: the wide device's source/drain must still reach Act.c.
            if (!contact && b.slots[j].dev->w != s.dev->w) gap = std::max(gap, r_.act_c + r_.gat_d);
            xi = std::max(xi, x[j] + (L[j] + L[i]) / 2 + gap);
          } else {
            xi = std::max(xi, x[j] + (L[j] + L[i]) / 2 + 2 * r_.end_ext + r_.act_s);
          }
        }
        // Keep the space between neighbouring poly edges even, so a centred contact is on grid.
        if (i > 0) {
          Coord gap = (xi - L[i] / 2) - (x[i - 1] + L[i - 1] / 2);
          if (gap % (2 * kit_.grid())) xi += kit_.grid();
        }
        x[i] = xi;
      }
      for (const auto& b : bands)
        for (size_t i = ns; i-- > 0;)
          if (b.slots[i].dev) { row_w[k] = std::max(row_w[k], x[i] + L[i] / 2 + r_.end_ext + row_.act_margin); break; }
      used_w = std::max(used_w, row_w[k]);
      xs[k] = x;
    }
    g_.width = row_.width_of(sites_for(used_w));
    // Rows sit centred as a block (the widest row centred in the cell); a row marked
    // `left` or `right` in the recipe sits against that edge instead.
    Coord shift = (g_.width - used_w) / 2;
    shift -= shift % kit_.grid();
    for (size_t k = 0; k < xs.size(); ++k) {
      Coord sk = shift;
      if (rc_.rows[k].align == 'l') sk = 0;
      if (rc_.rows[k].align == 'r') sk = (g_.width - row_w[k]) - (g_.width - row_w[k]) % kit_.grid();
      for (auto& v : xs[k]) v += sk;
    }

    frame(true);
    for (size_t k = 0; k < rows.size(); ++k) draw_row(static_cast<int>(k), rows[k], xs[k], uses);
    route_all();
  }

  struct Terminal {
    Rect r;
    int net;
    bool on_rail;
  };

  void draw_row(int k, std::array<Band, 2>& bands, const std::vector<Coord>& x, std::map<std::string, int>& uses) {
    size_t ns = x.size();
    auto put = [&](Layer l, const Rect& r, int net = -1) { add(l, to_cell(row_, k, r), net); };
    // Devices and diffusion.
    for (auto& b : bands) {
      Coord band_h = b.pmos ? row_.p_hi - row_.p_lo : row_.n_hi - row_.n_lo;
      const std::string rail = b.pmos ? "VDD" : "VSS";
      size_t i = 0;
      while (i < ns) {
        if (!b.slots[i].dev) { ++i; continue; }
        size_t j = i;  // run [i, j]
        while (j + 1 < ns && b.slots[j + 1].dev && !b.slots[j + 1].brk) ++j;
        for (size_t t = i; t <= j; ++t) {
          const Device& d = *b.slots[t].dev;
          if (d.w > band_h) throw std::runtime_error(where(rc_) + d.name + ": W above the " + (b.pmos ? "PMOS" : "NMOS") + " band of the row");
          if (d.w % kit_.grid()) throw std::runtime_error(where(rc_) + d.name + ": W off the manufacturing grid");
        }
        // Devices are anchored on the gap side of their band; a narrower one leaves room
        // toward the rail. The Activ of a device spans [ys(w), ys(w) + w].
        auto ys = [&](Coord w) { return b.pmos ? row_.p_lo : row_.n_hi - w; };
        auto L = [&](size_t t) { return b.slots[t].dev->l; };
        auto W = [&](size_t t) { return b.slots[t].dev->w; };
        Coord xl = x[i] - L(i) / 2 - r_.end_ext, xr = x[j] + L(j) / 2 + r_.end_ext;
        for (size_t t = i; t <= j; ++t) put(Layer::Activ, {x[t] - L(t) / 2, ys(W(t)), x[t] + L(t) / 2, ys(W(t)) + W(t)});
        // Diffusion nodes: left end, shared ones, right end. Where the two devices beside a
        // shared node differ in W, the node takes the narrow height all along and the wide
        // height from Gat.d past the narrow gate's poly, so that poly end keeps Gat.d from
        // the Activ step.
        for (size_t t = i; t <= j + 1; ++t) {
          Coord a = t == i ? xl : x[t - 1] + L(t - 1) / 2;
          Coord c = t == j + 1 ? xr : x[t] - L(t) / 2;
          Coord wl = t == i ? W(i) : W(t - 1), wr = t == j + 1 ? W(j) : W(t);
          Coord wn = std::min(wl, wr), ww = std::max(wl, wr);
          const std::string& net = t == j + 1 ? b.slots[j].right : b.slots[t].left;
          int id = g_.net(net);
          put(Layer::Activ, {a, ys(wn), c, ys(wn) + wn}, id);
          if (ww > wn) {
            Rect wide{a, ys(ww), c, ys(ww) + ww};
            if (wl < wr) wide.x0 += r_.gat_d; else wide.x1 -= r_.gat_d;
            put(Layer::Activ, wide, id);
          }
          Coord y0 = ys(wn), y1 = y0 + wn;  // contacts over the height both sides share
          bool end = t == i || t == j + 1;
          if (!end && uses[net] <= 1) continue;  // inner series node: no contact
          Coord cx = t == i ? x[i] - L(i) / 2 - r_.cnt_gate - r_.cnt / 2
                   : t == j + 1 ? x[j] + L(j) / 2 + r_.cnt_gate + r_.cnt / 2
                   : (a + c) / 2;
          bool railnet = net == rail;
          Coord lo = y0 + r_.cnt_act, hi = y1 - r_.cnt_act;
          if (!railnet) {
            lo = std::max(lo, row_.rail_keepout + r_.m1_end);
            hi = std::min(hi, row_.height - row_.rail_keepout - r_.m1_end);
          }
          // Capped columns sit where the net leaves: rail nets at the rail, others at the gap,
          // leaving the middle of the band free for Metal1 tracks.
          bool top = b.pmos ? railnet : !railnet;
          Rect strip = contact_column(k, cx, lo, hi, id, rc_.max_contacts, top);
          if (!strip.valid()) throw std::runtime_error(where(rc_) + "no room for a contact on net " + net + " (device too narrow near the rail)");
          if (railnet) {
            if (b.pmos) strip.y1 = row_.height; else strip.y0 = 0;
          }
          Rect cs = to_cell(row_, k, strip);
          add(Layer::Metal1, cs, id);
          terms_.push_back({cs, id, railnet});
        }
        i = j + 1;
      }
    }
    // Gates.
    for (size_t i = 0; i < ns; ++i) {
      const Device* dn = bands[0].slots[i].dev;
      const Device* dp = bands[1].slots[i].dev;
      auto band_y = [&](const Device* d, bool pmos) -> std::pair<Coord, Coord> {
        Coord y0 = pmos ? row_.p_lo : row_.n_hi - d->w;
        return {y0, y0 + d->w};
      };
      Coord half_c = r_.cnt / 2;
      auto gate_contact = [&](Coord gx, Coord gy, int net) {
        put(Layer::Cont, {gx - half_c, gy - half_c, gx + half_c, gy + half_c}, net);
        Rect pad = to_cell(row_, k, {gx - half_c, gy - half_c - r_.m1_end, gx + half_c, gy + half_c + r_.m1_end});
        add(Layer::Metal1, pad, net);
        terms_.push_back({pad, net, false});
      };
      if (dn && dp && dn->g == dp->g) {
        if (dn->l != dp->l) throw std::runtime_error(where(rc_) + dn->name + "/" + dp->name + " share a gate but differ in L");
        int net = g_.net(dn->g);
        auto [n0, n1] = band_y(dn, false);
        auto [p0, p1] = band_y(dp, true);
        (void)n1;
        (void)p0;
        put(Layer::GatPoly, {x[i] - dn->l / 2, n0 - r_.gat_ext, x[i] + dn->l / 2, p1 + r_.gat_ext}, net);
        char t = 'n';
        auto it = gate_track(dn);
        if (it == rc_.gate_track.end()) it = gate_track(dp);
        if (it != rc_.gate_track.end()) t = it->second;
        gate_contact(x[i], t == 'p' ? row_.gate_y_p : row_.gate_y_n, net);
        continue;
      }
      if (dn) {
        int net = g_.net(dn->g);
        auto [n0, n1] = band_y(dn, false);
        Coord top = std::max(n1 + r_.gat_ext, row_.gate_y_n + half_c + r_.cnt_poly);
        put(Layer::GatPoly, {x[i] - dn->l / 2, n0 - r_.gat_ext, x[i] + dn->l / 2, top}, net);
        gate_contact(x[i], row_.gate_y_n, net);
      }
      if (dp) {
        int net = g_.net(dp->g);
        auto [p0, p1] = band_y(dp, true);
        Coord bot = std::min(p0 - r_.gat_ext, row_.gate_y_p - half_c - r_.cnt_poly);
        put(Layer::GatPoly, {x[i] - dp->l / 2, bot, x[i] + dp->l / 2, p1 + r_.gat_ext}, net);
        gate_contact(x[i], row_.gate_y_p, net);
      }
    }
    // Routing grid for this row.
    for (size_t i = 0; i < ns; ++i) grid_x_.push_back(x[i]);
    // Terminal centres, on the manufacturing grid (a wire centred off it has off-grid edges).
    auto on_grid = [&](Coord v) { return v - v % kit_.grid(); };
    for (const auto& t : terms_) {
      grid_x_.push_back(on_grid((t.r.x0 + t.r.x1) / 2));
      grid_y_.push_back(on_grid((t.r.y0 + t.r.y1) / 2));
    }
    for (Coord y = 0; y <= row_.height; y += row_.m1_pitch) grid_y_.push_back(y_to_cell(row_, k, y));
    grid_y_.push_back(y_to_cell(row_, k, row_.gate_y_n));
    grid_y_.push_back(y_to_cell(row_, k, row_.gate_y_p));
    grid_y_.push_back(y_to_cell(row_, k, (row_.gate_y_n + row_.gate_y_p) / 2));  // the free track between the gate pads
  }

  void route_all() {
    // Terminal groups per net: the rails of a net and everything already touching them are
    // one group (a double-height cell's two VSS rails are joined by the row's power grid,
    // not inside the cell).
    std::map<int, std::vector<std::vector<Rect>>> groups;
    std::map<int, std::vector<Rect>> rail_group;
    for (const auto& [r, net] : rails_) {
      auto& g = rail_group[net];
      g.push_back(r);
      for (const auto& t : terms_)
        if (t.net == net && t.on_rail && geom::touches(t.r, r)) g.push_back(t.r);
    }
    for (auto& [net, g] : rail_group) groups[net].push_back(g);
    for (const auto& t : terms_)
      if (!t.on_rail) groups[t.net].push_back({t.r});
    // Rails of one net: a single group when only one rail carries it.
    route::Params p = route::kit_params(kit_);
    p.m1_region = {row_.metal_edge, -row_.rail_w / 2, g_.width - row_.metal_edge, g_.height + row_.rail_w / 2};
    Coord m2e = kit_.snap_up(r_.m2_s / 2);
    p.m2_region = {m2e, m2e, g_.width - m2e, g_.height - m2e};
    p.via_cost = 2 * row_.m1_pitch;
    route::Router router(p, grid_x_, grid_y_);
    for (const auto& s : g_.shapes)
      if (s.layer == Layer::Metal1 || s.layer == Layer::Metal2 || s.layer == Layer::Via1) router.add_fixed(s);
    for (const auto& b : blocks_) router.forbid_via(g_.net(b.net), b.box);
    std::vector<route::Net> nets;
    for (auto& [id, gs] : groups) {
      if (gs.size() < 2) continue;
      nets.push_back({id, g_.nets[id], gs, {}});
    }
    std::vector<Shape> wires;
    try {
      wires = router.route(nets);
    } catch (const std::exception& e) {
      throw std::runtime_error(where(rc_) + e.what());
    }
    g_.route_rounds = router.stats().rounds;
    g_.route_searches = router.stats().searches;
    g_.route_expansions = router.stats().expansions;
    g_.shapes.insert(g_.shapes.end(), wires.begin(), wires.end());
  }

  // ---------------------------------------------------------------- tap and fill
  void tap() {
    g_.width = row_.width_of(std::max(rc_.min_sites, 1));
    Coord W = g_.width;
    frame(false);
    int vss = g_.net("VSS"), vdd = g_.net("VDD");
    // ptap: P+ Activ in pSD near the VSS rail. The pSD keeps pSD.d/pSD.j1 from any
    // neighbour's NMOS (left, right, and the flipped row below) and either merges with a
    // neighbouring tap's pSD or keeps half of pSD.b from the edge.
    Coord half_psd_space = kit_.snap_up(r_.psd_space / 2);
    Coord psd_y = std::max({r_.psd_ngate - row_.n_lo, r_.psd_nact - row_.n_lo, half_psd_space});
    Coord psd_x = std::max({r_.psd_nact - row_.act_margin, half_psd_space});
    Rect ptap{psd_x + r_.psd_tie_enc, psd_y + r_.psd_tie_enc, W - psd_x - r_.psd_tie_enc, row_.n_hi};
    add(Layer::pSD, {psd_x, psd_y, W - psd_x, ptap.y1 + r_.psd_tie_enc});
    tie(ptap, vss, 0);
    // ntap: N+ Activ in the NWell, clear of the pSD that neighbours (and the flipped row
    // above) reach over the edge with.
    Coord nx = row_.ovh_psd + r_.psd_nwact;
    Rect ntap{nx, row_.p_lo, W - nx, row_.height - nx};
    tie(ntap, vdd, row_.height);
  }

  // A tie: Activ with a contact array, strapped by Metal1 to the rail at y = rail_y.
  void tie(const Rect& act, int net, Coord rail_y) {
    if (act.w() < r_.cnt + 2 * r_.cnt_act || act.h() < r_.cnt + 2 * r_.cnt_act)
      throw std::runtime_error(where(rc_) + "tap too narrow for its ties: widen it with 'sites'");
    add(Layer::Activ, act, net);
    Coord pitch = r_.cnt + r_.cnt_s;
    Coord inner = std::max(r_.cnt_act, r_.psd_cont - r_.psd_tie_enc);
    Coord span = act.w() - 2 * inner;
    Coord ncol = (span + r_.cnt_s) / pitch;
    Coord usedx = ncol * r_.cnt + (ncol - 1) * r_.cnt_s;
    Coord x0 = act.x0 + inner + (span - usedx) / 2;
    x0 -= (x0 - act.x0) % kit_.grid();
    Rect strip{};
    for (Coord c = 0; c < ncol; ++c) {
      Coord cx = x0 + c * pitch + r_.cnt / 2;
      Rect s = contact_column(0, cx, act.y0 + inner, act.y1 - inner, net);
      strip = c == 0 ? s : geom::bounding(strip, s);
    }
    strip.y0 = std::min(strip.y0, rail_y);
    strip.y1 = std::max(strip.y1, rail_y);
    add(Layer::Metal1, strip, net);
  }

  void fill() {
    if (rc_.min_sites < 1) throw std::runtime_error(where(rc_) + "a fill cell needs 'sites N'");
    g_.width = row_.width_of(rc_.min_sites);
    frame(true);
  }

  // ---------------------------------------------------------------- finish
  void finish() {
    widen_jogs();
    // Close same-net notches narrower than the metal space, per net and layer.
    for (Layer l : {Layer::Metal1, Layer::Metal2}) {
      Coord half = kit_.snap_up((l == Layer::Metal1 ? r_.m1_s : r_.m2_s) / 2);
      std::map<int, std::vector<Rect>> per;
      std::vector<Shape> keep;
      for (const auto& s : g_.shapes) {
        if (s.layer == l && s.net >= 0) per[s.net].push_back(s.r);
        else keep.push_back(s);
      }
      for (auto& [net, rs] : per)
        for (const auto& r : geom::close_gaps(rs, half)) keep.push_back({l, r, net});
      g_.shapes.swap(keep);
    }
    grow_small_metal();
    // Labels for the ports: on every rail of a rail net (a double-height cell's two VSS
    // rails are separate metal), on the largest Metal1 shape of any other port net.
    for (const auto& p : g_.pins) {
      int id = g_.net(p);
      bool on_rail = false;
      for (const auto& [rr, n] : rails_)
        if (n == id) {
          g_.labels.push_back({Layer::Metal1, (rr.x0 + rr.x1) / 2, (rr.y0 + rr.y1) / 2, p});
          on_rail = true;
        }
      if (on_rail) continue;
      const Shape* best = nullptr;
      for (const auto& s : g_.shapes)
        if (s.layer == Layer::Metal1 && s.net == id && (!best || s.r.w() * s.r.h() > best->r.w() * best->r.h())) best = &s;
      if (!best) throw std::runtime_error(where(rc_) + "port " + p + " has no Metal1 in the layout");
      g_.labels.push_back({Layer::Metal1, (best->r.x0 + best->r.x1) / 2, (best->r.y0 + best->r.y1) / 2, p});
    }
    // Rails of one net count as joined (the power grid joins them outside the cell).
    std::vector<std::pair<size_t, size_t>> joined;
    for (size_t i = 0; i < g_.shapes.size(); ++i)
      for (size_t j = i + 1; j < g_.shapes.size(); ++j) {
        const auto& a = g_.shapes[i];
        const auto& b = g_.shapes[j];
        if (a.layer == Layer::Metal1 && b.layer == Layer::Metal1 && a.net >= 0 && a.net == b.net && is_rail(a.r, a.net) && is_rail(b.r, b.net))
          joined.push_back({i, j});
      }
    auto rep = check_connectivity(g_.shapes, g_.nets, joined);
    if (!rep.ok()) {
      std::string m;
      for (const auto& s : rep.shorts) m += " short " + s + ";";
      for (const auto& o : rep.opens) m += " open " + o + ";";
      throw std::runtime_error(where(rc_) + "connectivity check failed:" + m);
    }
  }

  // Two same-net rectangles that meet in a jog (offset sideways, overlapping or touching
  // over less than the metal width in both x and y) pinch the metal below its minimum width
  // (M1.a, Mn.a) across the corner. Stretch one of them into the other until they share a
  // full width along that axis, on the first of the four ways that keeps the spacing to
  // other nets and the edges; none fitting leaves it to the DRC.
  void widen_jogs() {
    for (Layer l : {Layer::Metal1, Layer::Metal2}) {
      Coord w = l == Layer::Metal1 ? r_.m1_w : r_.m2_w;
      Coord space = l == Layer::Metal1 ? r_.m1_s : r_.m2_s;
      Coord edge = l == Layer::Metal1 ? row_.metal_edge : kit_.snap_up(r_.m2_s / 2);
      geom::widen_jogs(g_.shapes, l, w, space, edge, g_.width - edge, nullptr);
    }
  }

  bool is_rail(const Rect& r, int net) const {
    for (const auto& [rr, n] : rails_)
      if (n == net && r.x0 <= rr.x0 && r.x1 >= rr.x1 && r.y0 <= rr.y0 && r.y1 >= rr.y1) return true;
    return false;
  }

  // Grow every metal piece below the kit's minimum area (M1.d, M2.d), where spacing allows:
  // stretch the piece's largest rectangle along y, then (Metal1 only) along x, in grid steps.
  void grow_small_metal() {
    grow_small(Layer::Metal1, r_.m1_area_nm2, r_.m1_s, row_.metal_edge, true);
    grow_small(Layer::Metal2, r_.m2_area_nm2, r_.m2_s, kit_.snap_up(r_.m2_s / 2), false);
  }
  void grow_small(Layer l, Coord area_nm2, Coord space, Coord edge, bool sideways) {
    double need = static_cast<double>(area_nm2) * 1e-6;
    std::map<int, std::vector<size_t>> per;
    for (size_t i = 0; i < g_.shapes.size(); ++i)
      if (g_.shapes[i].layer == l && g_.shapes[i].net >= 0) per[g_.shapes[i].net].push_back(i);
    for (auto& [net, idx] : per) {
      // Pieces of this net: rectangles joined by touching (union-find).
      std::vector<size_t> parent(idx.size());
      for (size_t i = 0; i < parent.size(); ++i) parent[i] = i;
      std::function<size_t(size_t)> root = [&](size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
      for (size_t i = 0; i < idx.size(); ++i)
        for (size_t j = i + 1; j < idx.size(); ++j)
          if (geom::touches(g_.shapes[idx[i]].r, g_.shapes[idx[j]].r)) parent[root(i)] = root(j);
      std::map<size_t, std::vector<Rect>> pieces;
      for (size_t i = 0; i < idx.size(); ++i) pieces[root(i)].push_back(g_.shapes[idx[i]].r);
      for (auto& [rootid, rs] : pieces) {
        if (geom::piece_areas_um2(rs)[0] >= need) continue;
        Rect r = *std::max_element(rs.begin(), rs.end(), [](const Rect& a, const Rect& b) { return a.w() * a.h() < b.w() * b.h(); });
        auto fits = [&](const Rect& c) {
          if (c.x0 < edge || c.x1 > g_.width - edge) return false;
          if (l == Layer::Metal2 && (c.y0 < edge || c.y1 > g_.height - edge)) return false;
          for (const auto& s : g_.shapes)
            if (s.layer == l && s.net != net && geom::distance(s.r, c) < static_cast<double>(space)) return false;
          return true;
        };
        for (int it = 0;; ++it) {
          std::vector<Rect> t = rs;
          t.push_back(r);
          if (geom::piece_areas_um2(t)[0] >= need) break;
          Rect up = r, dn = r, lf = r, rt = r;
          up.y1 += kit_.grid(); dn.y0 -= kit_.grid(); lf.x0 -= kit_.grid(); rt.x1 += kit_.grid();
          if (it < 1000 && fits(up)) r = up;
          else if (it < 1000 && fits(dn)) r = dn;
          else if (it < 1000 && sideways && fits(rt)) r = rt;
          else if (it < 1000 && sideways && fits(lf)) r = lf;
          else {
            Rect box = rs[0];
            for (const auto& q : rs) box = geom::bounding(box, q);
            throw SmallPiece(where(rc_) + "no room to give a piece of net " + g_.nets[net] + " its minimum " + geom::kit_name(l) + " area",
                             {g_.nets[net], box});
          }
        }
        g_.shapes.push_back({l, r, net});
      }
    }
  }

  const Context& cx_;
  const tech::Kit& kit_;
  const tech::Row& row_;
  R r_;
  const CellEntry& e_;
  const Subckt& sch_;
  const Recipe& rc_;
  const std::vector<ViaBlock>& blocks_;
  CellGeom g_;
  std::vector<std::pair<Rect, int>> rails_;
  std::vector<Terminal> terms_;
  std::vector<Coord> grid_x_, grid_y_;
  std::deque<Device> fingers_;  // finger copies of schematic devices (stable addresses)
};

}  // namespace

CellGeom build_cell(const Context& cx, const CellEntry& e, const Subckt& sch, const Recipe& rc) {
  // A routed piece of metal that cannot grow to its minimum area (a via pad on a small gate
  // pad, boxed in by neighbours): route again with the vias of that net kept off the piece,
  // so the net reaches it on Metal1 (or its Metal2 hop goes elsewhere). A handful of tries.
  std::vector<ViaBlock> blocks;
  for (int attempt = 0;; ++attempt) {
    try {
      return Builder(cx, e, sch, rc, blocks).build();
    } catch (const SmallPiece& s) {
      if (attempt >= 8) throw std::runtime_error(s.what());
      blocks.push_back(s.block);
    }
  }
}

}  // namespace cells
