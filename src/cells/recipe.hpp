// Layout recipes (cells/<family>/<family>.recipe): the placement of a cell's devices as a
// stick diagram, one N line and one P line per row. Devices and nets come from the schematic.
//
//   cell hvinv_x1        start a cell
//   sites 4              minimum width in sites (optional)
//   row 0                row index (0 = bottom; 1 = the flipped row above, for double height)
//   row 1 right          ... against the right (or left) cell edge; by default the rows sit
//                        centred as a block (use with 'sites' to offset one row's devices
//                        against the other's, e.g. to part the diffusions of a node pair)
//   n MN1 MN2 | MN3      NMOS left to right; '|' breaks the diffusion; '.' leaves a slot empty;
//                        MN4*2 draws MN4 as two fingers of half its W, sharing diffusion
//   p MP1 MP2 MP3        PMOS, slot for slot under the same gate columns; a slot empty in
//                        both lines is an empty gate column (nothing drawn, one gate pitch:
//                        the least 3.3 V L plus the poly space Gat.b), allowed only between
//                        slots that hold devices, e.g. to part the two halves of a node pair
//   gate MN1 p           put a shared gate's contact at the P gate track (default: N track)
//   contacts 2           at most this many contacts per diffusion column (default: as many as
//                        fit), placed where the net leaves: at the rail for rail nets, at the
//                        N/P gap for the others, so the middle of the band routes in Metal1
#pragma once
#include <map>
#include <string>
#include <vector>

namespace cells {

struct RecipeRow {
  int index = 0;
  char align = 'c';  // 'c' centred with the other rows, 'l' left edge, 'r' right edge
  std::vector<std::string> n, p;  // tokens: device name, "|" or "."
};

struct Recipe {
  std::string cell;
  std::string file;
  int line = 0;
  int min_sites = 0;
  int max_contacts = 0;
  std::vector<RecipeRow> rows;
  std::map<std::string, char> gate_track;  // device -> 'n' or 'p'
  std::string like;                        // cell whose placement this one takes
};

// This recipe with a `like` resolved: the other recipe's placement under this cell's name
// and file. `other` must itself have no `like`. Throws "file:line: message".
Recipe resolve_like(const Recipe& r, const Recipe& other);

// All recipes of a file, by cell name. Throws "file:line: message" on malformed input.
std::map<std::string, Recipe> read_recipes(const std::string& path);

}  // namespace cells
