// Cell builder: schematic devices + recipe placement -> geometry of one cell, using the
// row template and the kit's rules; routes what the placement leaves open, then checks
// its own connectivity.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "cells/cell_list.hpp"
#include "cells/recipe.hpp"
#include "cells/schematic.hpp"
#include "geom/geom.hpp"
#include "tech/row.hpp"

namespace cells {

struct CellGeom {
  std::string name;
  Kind kind = Kind::Logic;
  Coord width = 0, height = 0;
  int rows = 1;
  int devices = 0;
  std::vector<std::string> nets;
  std::vector<geom::Shape> shapes;
  std::vector<geom::Label> labels;
  std::vector<std::string> pins;  // port order of the schematic
  // The in-cell router's effort (route::Stats of its route() call; 0 when nothing was left
  // to join): counts, the same on every run (the generator's budget, tests/unit/gen_budget.py).
  int route_rounds = 0;
  long route_searches = 0, route_expansions = 0;
  int net(const std::string& n);  // id, added when new
};

struct Context {
  const tech::Kit& kit;
  const tech::Row& row;
};

// Build any cell of the list from its family folder's schematic and recipe.
CellGeom build_cell(const Context& cx, const CellEntry& e, const Subckt& sch, const Recipe& rc);

}  // namespace cells
