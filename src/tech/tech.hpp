// Kit data, read from the kit's own files under $PDK_ROOT (never retyped):
//   rule values   libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
//   layer numbers libs.tech/klayout/tech/sg13g2.lyp
//   track pitches libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
#pragma once
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

namespace tech {

using Coord = int64_t;  // nanometres (GDS database unit)

// An error the user must see as one clear line.
struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct LayerNum {
  int layer = 0, datatype = 0;
};

struct LefLayer {
  double pitch = 0, width = 0, spacing = 0;
  double enc_below[2] = {0, 0}, enc_above[2] = {0, 0};  // cut layers: side, end enclosure
  std::string direction;
};

class Kit {
 public:
  // Locate the kit from $PDK_ROOT (and $PDK, default ihp-sg13g2) and read its files.
  static Kit load();
  // Read from an explicit kit folder (the one holding libs.tech).
  static Kit load_from(const std::string& kit_dir);

  // Rule value in um (throws KitError naming the rule and the file when absent).
  double rule_um(const std::string& name) const;
  // Rule value in nm, rounded up to the manufacturing grid.
  Coord rule(const std::string& name) const;
  // Layer/datatype for a kit layer name such as "Activ.drawing" or "Metal1.pin".
  LayerNum layer(const std::string& name) const;
  // A routing layer of the tech LEF (must have a PITCH).
  const LefLayer& lef_layer(const std::string& name) const;
  // A cut layer's enclosure from the tech LEF, in nm: above (true) or below, end (true) or side.
  Coord lef_enclosure(const std::string& cut, bool above, bool end) const;
  Coord grid() const { return grid_; }
  Coord snap_up(Coord v) const { return ((v + grid_ - 1) / grid_) * grid_; }
  Coord snap_up_um(double um) const;
  const std::string& dir() const { return dir_; }
  const std::string& rules_file() const { return rules_file_; }
  const std::string& lyp_file() const { return lyp_file_; }
  const std::string& tech_lef_file() const { return lef_file_; }

 private:
  std::string dir_, rules_file_, lyp_file_, lef_file_;
  std::map<std::string, double> rules_;
  std::map<std::string, LayerNum> layers_;
  std::map<std::string, LefLayer> lef_;
  Coord grid_ = 5;
};

// Path of the kit folder ($PDK_ROOT/$PDK); throws KitError if $PDK_ROOT is unset.
std::string kit_dir_from_env();

}  // namespace tech
