// The cell list (cells/cells.list): which cells exist, their family folder and kind.
#pragma once
#include <string>
#include <vector>

namespace cells {

enum class Kind { Logic, Tie, Decap, Tap, Fill, Storage };

struct CellEntry {
  std::string name, family;
  Kind kind = Kind::Logic;
  int rows = 1;
  bool shipped = true;
};

std::vector<CellEntry> read_cell_list(const std::string& path);
const CellEntry& find_cell(const std::vector<CellEntry>& list, const std::string& name);
const char* kind_name(Kind k);

}  // namespace cells
