// The 3.3 V row template: every y position a cell needs, derived once from the kit's
// rules (tech::Kit) and our row choices (tech/row.cfg). All values in nm, for an
// unflipped row with VSS on y = 0 and VDD on y = height.
#pragma once
#include <string>

#include "tech/tech.hpp"

namespace tech {

struct Row {
  Coord site = 0, height = 0, rail_w = 0;
  Coord m1_pitch = 0, m2_pitch = 0;
  Coord act_margin = 0;            // Activ keeps this far from every cell edge (half Act.b)
  Coord poly_margin = 0;           // GatPoly keeps this far from every cell edge (half Gat.b)
  Coord n_lo = 0, n_hi = 0;        // NMOS band
  Coord p_lo = 0, p_hi = 0;        // PMOS band
  Coord nwell_lo = 0;              // NWell lower edge; the NWell runs to the VDD edge and past it
  Coord psd_lo = 0;                // pSD lower edge in the PMOS half
  Coord ovh_nwell = 0, ovh_tgo = 0, ovh_psd = 0;  // how far these layers pass the cell boundary
  Coord gate_y_n = 0, gate_y_p = 0;  // gate-contact centres in the N/P gap (split gates)
  Coord metal_edge = 0;            // Metal1 (non-rail) keeps this far from the left/right edges
  Coord rail_keepout = 0;          // lowest y a non-rail Metal1 shape may reach (bottom rail)
  double tap_spacing_um = 0;

  Coord width_of(int sites) const { return site * sites; }
};

// Read tech/row.cfg (path given) and derive the row from the kit's rules.
Row make_row(const Kit& kit, const std::string& row_cfg_path);

}  // namespace tech
