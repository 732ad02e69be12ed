#include "cells/cell_list.hpp"

#include <sys/stat.h>

#include <stdexcept>

#include "tech/lines.hpp"

namespace cells {

const char* kind_name(Kind k) {
  switch (k) {
    case Kind::Logic: return "logic";
    case Kind::Tie: return "tie";
    case Kind::Decap: return "decap";
    case Kind::Tap: return "tap";
    case Kind::Fill: return "fill";
    case Kind::Storage: return "storage";
  }
  return "?";
}

std::vector<CellEntry> read_cell_list(const std::string& path) {
  std::vector<CellEntry> v;
  tech::for_each_line(path, "cell list missing: " + path, [&](std::istringstream& is, const std::string& where, int) {
    CellEntry e;
    std::string kind, shipped;
    is >> e.name;
    if (!(is >> e.family >> kind >> e.rows >> shipped)) throw std::runtime_error(where + "want: name family kind rows shipped");
    bool ok = false;
    for (Kind k : {Kind::Logic, Kind::Tie, Kind::Decap, Kind::Tap, Kind::Fill, Kind::Storage})
      if (kind == kind_name(k)) { e.kind = k; ok = true; }
    if (!ok) throw std::runtime_error(where + "unknown kind '" + kind + "'");
    if (e.rows != 1 && e.rows != 2) throw std::runtime_error(where + "rows must be 1 or 2");
    if (shipped != "yes" && shipped != "no") throw std::runtime_error(where + "shipped must be yes or no");
    e.shipped = shipped == "yes";
    e.where = where;
    for (const auto& o : v)
      if (o.name == e.name) throw std::runtime_error(where + "cell " + e.name + " listed twice");
    v.push_back(e);
  });
  return v;
}

std::string family_file(const std::string& root, const CellEntry& e, const std::string& ext) {
  std::string rel = "cells/" + e.family, path = root + "/" + rel + "/" + e.family + ext;
  struct stat st;
  if (::stat((root + "/" + rel).c_str(), &st) != 0 || !S_ISDIR(st.st_mode))
    throw std::runtime_error(e.where + "cell " + e.name + ": no folder " + rel);
  if (::stat(path.c_str(), &st) != 0 || !S_ISREG(st.st_mode))
    throw std::runtime_error(e.where + "cell " + e.name + ": no file " + rel + "/" + e.family + ext);
  return path;
}

const CellEntry& find_cell(const std::vector<CellEntry>& list, const std::string& name) {
  for (const auto& e : list)
    if (e.name == name) return e;
  throw std::runtime_error("unknown cell '" + name + "' (not in cells/cells.list)");
}

}  // namespace cells
