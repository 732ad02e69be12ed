#include "tech/tech.hpp"

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <boost/property_tree/xml_parser.hpp>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/stat.h>

namespace tech {
namespace pt = boost::property_tree;

namespace {

bool exists(const std::string& p) {
  struct stat st;
  return ::stat(p.c_str(), &st) == 0;
}

std::string need_file(const std::string& p) {
  if (!exists(p)) throw KitError("kit file missing: " + p);
  return p;
}

}  // namespace

std::string kit_dir_from_env() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2");
  // This library is for SG13G2 only ($PDK may name another kit for other tools).
  std::string dir = std::string(root) + "/ihp-sg13g2";
  if (!exists(dir)) throw KitError("kit folder missing: " + dir + " (is PDK_ROOT right?)");
  return dir;
}

Kit Kit::load() { return load_from(kit_dir_from_env()); }

Kit Kit::load_from(const std::string& kit_dir) {
  Kit k;
  k.dir_ = kit_dir;
  k.rules_file_ = need_file(kit_dir + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
  k.lyp_file_ = need_file(kit_dir + "/libs.tech/klayout/tech/sg13g2.lyp");
  k.lef_file_ = need_file(kit_dir + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef");

  pt::ptree rules;
  try {
    pt::read_json(k.rules_file_, rules);
  } catch (const std::exception& e) {
    throw KitError("cannot parse " + k.rules_file_ + ": " + e.what());
  }
  auto it = rules.find("drc_rules");
  if (it == rules.not_found()) throw KitError("no drc_rules object in " + k.rules_file_);
  for (const auto& kv : it->second) {
    try {
      k.rules_[kv.first] = kv.second.get_value<double>();
    } catch (...) {
      // non-numeric entries are not rule values
    }
  }

  pt::ptree lyp;
  try {
    pt::read_xml(k.lyp_file_, lyp);
  } catch (const std::exception& e) {
    throw KitError("cannot parse " + k.lyp_file_ + ": " + e.what());
  }
  for (const auto& kv : lyp.get_child("layer-properties")) {
    if (kv.first != "properties") continue;
    std::string name = kv.second.get<std::string>("name", "");
    std::string src = kv.second.get<std::string>("source", "");
    int l, d;
    if (name.empty() || std::sscanf(src.c_str(), "%d/%d", &l, &d) != 2) continue;
    k.layers_[name] = LayerNum{l, d};
  }

  // Tech LEF: top-level blocks open with a keyword and a name ("LAYER Metal1", "VIA ...",
  // "UNITS", "PROPERTYDEFINITIONS") and close with "END <name>"; keep LAYER values only.
  std::ifstream lef(k.lef_file_);
  std::string line, block, layer;
  double grid_um = 0;
  while (std::getline(lef, line)) {
    auto h = line.find('#');
    if (h != std::string::npos) line.resize(h);
    std::istringstream is(line);
    std::string kw, arg;
    if (!(is >> kw)) continue;
    is >> arg;
    if (block.empty()) {
      if (kw == "MANUFACTURINGGRID") grid_um = std::stod(arg);
      else if (kw == "UNITS" || kw == "PROPERTYDEFINITIONS") block = kw;
      else if (kw == "LAYER" || kw == "VIA" || kw == "VIARULE" || kw == "SITE" || kw == "MACRO") {
        block = arg;
        layer = kw == "LAYER" ? arg : "";
        if (!layer.empty()) k.lef_[layer];
      }
      continue;
    }
    if (kw == "END" && arg == block) { block.clear(); layer.clear(); continue; }
    if (layer.empty()) continue;
    LefLayer& L = k.lef_[layer];
    if (kw == "PITCH") L.pitch = std::stod(arg);
    else if (kw == "WIDTH" && L.width == 0) L.width = std::stod(arg);
    else if (kw == "DIRECTION") L.direction = arg;
    else if (kw == "ENCLOSURE" && (arg == "BELOW" || arg == "ABOVE")) {
      double* e = arg == "BELOW" ? L.enc_below : L.enc_above;
      is >> e[0] >> e[1];
    }
  }
  if (grid_um <= 0) throw KitError("no MANUFACTURINGGRID in " + k.lef_file_);
  k.grid_ = static_cast<Coord>(std::llround(grid_um * 1000.0));
  return k;
}

double Kit::rule_um(const std::string& name) const {
  auto it = rules_.find(name);
  if (it == rules_.end()) throw KitError("rule " + name + " not found in " + rules_file_);
  return it->second;
}

Coord Kit::snap_up_um(double um) const {
  Coord nm = static_cast<Coord>(std::ceil(um * 1000.0 - 1e-6));
  return snap_up(nm);
}

Coord Kit::rule(const std::string& name) const { return snap_up_um(rule_um(name)); }

LayerNum Kit::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw KitError("layer " + name + " not found in " + lyp_file_);
  return it->second;
}

const LefLayer& Kit::lef_layer(const std::string& name) const {
  auto it = lef_.find(name);
  if (it == lef_.end() || it->second.pitch <= 0)
    throw KitError("routing layer " + name + " (with PITCH) not found in " + lef_file_);
  return it->second;
}

Coord Kit::lef_enclosure(const std::string& cut, bool above, bool end) const {
  auto it = lef_.find(cut);
  double v = 0;
  if (it != lef_.end()) v = (above ? it->second.enc_above : it->second.enc_below)[end ? 1 : 0];
  if (it == lef_.end() || (end && v <= 0))
    throw KitError(std::string("ENCLOSURE ") + (above ? "ABOVE" : "BELOW") + " of " + cut + " not found in " + lef_file_);
  return snap_up_um(v);
}

}  // namespace tech
