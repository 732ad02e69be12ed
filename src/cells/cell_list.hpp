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
  std::string where;  // "<list>:<line>: ", for errors about the cell's files
};

std::vector<CellEntry> read_cell_list(const std::string& path);
// ROOT/cells/<family>/<family><ext> of a listed cell. The folder and the file must exist,
// else the error names the list line: "cells/cells.list:5: cell X: no folder cells/F".
std::string family_file(const std::string& root, const CellEntry& e, const std::string& ext);
const CellEntry& find_cell(const std::vector<CellEntry>& list, const std::string& name);
const char* kind_name(Kind k);

}  // namespace cells
