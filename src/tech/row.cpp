#include "tech/row.hpp"

#include <algorithm>
#include <cmath>
#include "tech/lines.hpp"
#include <map>
#include <sstream>

namespace tech {

namespace {

std::map<std::string, double> read_cfg(const std::string& path) {
  std::map<std::string, double> m;
  try {
    tech::for_each_line(path, "row description missing: " + path, [&](std::istringstream& is, const std::string& where, int) {
      std::string key;
      double v;
      is >> key;
      if (!(is >> v)) throw KitError(where + "value missing for " + key);
      m[key] = v;
    });
  } catch (const KitError&) {
    throw;
  } catch (const std::runtime_error& e) {
    throw KitError(e.what());
  }
  return m;
}

double need(const std::map<std::string, double>& m, const std::string& k, const std::string& path) {
  auto it = m.find(k);
  if (it == m.end()) throw KitError(path + ": missing key " + k);
  return it->second;
}

}  // namespace

Row make_row(const Kit& kit, const std::string& cfg_path) {
  auto cfg = read_cfg(cfg_path);
  Row r;
  r.m1_pitch = kit.snap_up_um(kit.lef_layer("Metal1").pitch);
  r.m2_pitch = kit.snap_up_um(kit.lef_layer("Metal2").pitch);
  r.site = r.m2_pitch * static_cast<Coord>(need(cfg, "site_m2_pitches", cfg_path));
  r.height = r.m1_pitch * static_cast<Coord>(need(cfg, "height_m1_pitches", cfg_path));
  r.rail_w = kit.snap_up_um(need(cfg, "rail_width_um", cfg_path));
  r.tap_spacing_um = need(cfg, "tap_spacing_um", cfg_path);

  // Activ keeps half the Activ space from every cell edge, so any two cells abut.
  r.act_margin = kit.snap_up(kit.rule("Act_b") / 2);
  // Gate poly passes its Activ by Gat.c and keeps half of Gat.b from the row edge, where the
  // flipped row's poly may face it: that bounds the device bands.
  r.poly_margin = kit.snap_up(kit.rule("Gat_b") / 2);
  r.n_lo = std::max(r.act_margin, r.poly_margin + kit.rule("Gat_c"));
  r.n_hi = r.n_lo + kit.snap_up_um(need(cfg, "nmos_band_um", cfg_path));
  // NWell edge: NW.d1 from N+Activ (thick oxide); PMOS band starts NW.c1 inside the NWell.
  r.nwell_lo = r.n_hi + kit.rule("NW_d1");
  r.p_lo = r.nwell_lo + kit.rule("NW_c1");
  r.p_hi = r.height - r.n_lo;
  if (r.p_hi - r.p_lo < kit.rule("Act_a"))
    throw KitError(cfg_path + ": row too low for the NMOS band and the well rules");
  // pSD edge on the NWell edge: pSD.j1 from NMOS gates and pSD.i1 around PMOS gates both hold
  // because NW.d1 >= pSD.j1 and NW.c1 >= pSD.i1 (checked here, not assumed).
  r.psd_lo = r.nwell_lo;
  if (r.psd_lo - r.n_hi < kit.rule("pSD_j1") || r.p_lo - r.psd_lo < kit.rule("pSD_i1"))
    throw KitError("pSD edge placement does not meet pSD.i1/pSD.j1");
  // Layers that must enclose Activ or gates by more than act_margin pass the cell edge; a
  // neighbour (either orientation) carries the same layer there, so no new edge appears.
  r.ovh_nwell = std::max({kit.rule("NW_c1"), kit.rule("NW_e1")}) - r.act_margin;
  r.ovh_tgo = std::max(kit.rule("TGO_a"), kit.rule("TGO_c")) - r.act_margin;
  r.ovh_psd = std::max(kit.rule("pSD_c"), kit.rule("pSD_i1")) - r.act_margin;
  // Gate contacts in the gap: Cnt.e from Activ.
  Coord half_cont = kit.rule("Cnt_a") / 2;
  r.gate_y_n = r.n_hi + kit.rule("Cnt_e") + half_cont;
  r.gate_y_p = r.p_lo - kit.rule("Cnt_e") - half_cont;
  // Split poly between the two contacts needs Gat.b.
  if ((r.gate_y_p - half_cont - kit.rule("Cnt_d")) - (r.gate_y_n + half_cont + kit.rule("Cnt_d")) < kit.rule("Gat_b"))
    throw KitError("N/P gap too small for split gate contacts");
  r.metal_edge = kit.snap_up(kit.rule("M1_b") / 2);
  r.rail_keepout = r.rail_w / 2 + kit.rule("M1_b");
  return r;
}

}  // namespace tech
