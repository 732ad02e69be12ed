// From cell geometry to GDS: single cells, a cell in its DRC/LVS context (between hvtap
// cells), and the abutment array (every cell beside every other, rows flipped and not).
#pragma once
#include <string>
#include <vector>

#include "cells/builder.hpp"
#include "gds/gds_writer.hpp"

namespace cells {

gds::Structure to_structure(const CellGeom& c, const tech::Kit& kit);

// Rectangles of one kit layer ("Metal1.drawing", "Metal1.pin" ...), merged into polygons, as
// boundaries of structure s.
void add_boundaries(gds::Structure& s, const tech::Kit& kit, const std::string& kit_layer, const std::vector<geom::Rect>& rs);

// Top cell "<name>_ctx": the cell as it sits in a row, for DRC and LVS. A cell with
// devices sits between hvtap cells on each of its rows (flipped rows alternate). A cell
// without devices (tap, fill) sits between two `probe` cells (which have devices and
// only power pins), and a fill also between taps, so that its wells and rails are proven
// in use. `instances` receives the cell name of every placed instance, left to right.
gds::Structure context(const CellGeom& c, const CellGeom& tap, const CellGeom& probe, const tech::Row& row,
                       std::vector<std::string>& instances);

// Top cell "abut_array": one row per cell A, holding A beside every cell in both x
// orientations, with taps no further apart than the row's tap spacing; rows alternate
// between normal and flipped so that rows abut through shared rails.
gds::Structure abut_array(const std::vector<const CellGeom*>& cells, const CellGeom& tap, const tech::Row& row);

}  // namespace cells
