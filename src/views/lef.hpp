// LEF view of the library, written from the same geometry that makes the GDS.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "cells/builder.hpp"
#include "cells/schematic.hpp"
#include "tech/row.hpp"

namespace views {

enum class Dir { Input, Output, Inout };

// Pin directions of a cell from its Verilog model (cells/<family>/<family>.v): the one
// place that states them. Throws when the module or a port is missing.
std::map<std::string, Dir> verilog_directions(const std::string& path, const std::string& module);

struct LefCell {
  const cells::CellGeom* geom;
  const cells::Subckt* sch;
  std::map<std::string, Dir> dirs;
};

// The whole LEF text: site, then one MACRO per cell (in the given order).
std::string lef_text(const std::vector<LefCell>& cells, const tech::Row& row);

}  // namespace views
