// Slices: a configuration-register slice for one IO pad, tiled from our cells at the kit's
// pad pitch and routed by our router with the slice's pair constraint.
//
//   slices/slices.list              the one list of slices: "NAME FOLDER" a line
//   slices/<folder>/<folder>.spice  hand-written structural netlist (.subckt of X instances of
//                                   our cells): the LVS reference, never derived from layout
//   slices/<folder>/pairs           slice nets that must stay apart: "NET_A NET_B MIN_UM"
//   slices/<folder>/floorplan       the tiler's input (below)
//
// Floorplan language (one statement a line, '#' starts a comment):
//   rows N                 rows of the 6.30 um site, bottom (0) to top
//   channel R [R ...]      rows left to the router: fill and taps only (Metal1 tracks free)
//   gap S                  fill sites between two columns
//   column I [I ...]       the next column, left to right: one double-height instance, or one
//                          single-height instance per cell row, bottom first ('.' none)
//   port NET left|right T  a Metal1 stub from the slice edge on channel track T (0 = the
//                          lowest track of the lowest channel row that clears its rails)
//   port NET bottom|top T  a Metal2 stub from the slice edge on Metal2 track T (from the left)
//                          to the nearest channel track, where it lands on Metal1
// The cell rows (those not in a channel) must be two adjacent rows: a double-height band.
// Tap policy: an hvtap on every cell row at the left edge, again wherever the next column
// would take the run from the last tap past the row's tap spacing, and in the trailing fill
// so that the next slice's first tap (at the right edge) is within the spacing too. Every
// other site of a cell row is hvfill (widest first); the part of the pad width that is not
// a whole site is an edge strip (the fill's rails and wells, narrowed) at the right edge.
// A channel row holds no device: it gets the fill's rails across the whole width and no
// well (a well there would be tied to nothing).
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "cells/builder.hpp"
#include "gds/gds_writer.hpp"
#include "route/router.hpp"

namespace tile {

using tech::Coord;

struct SliceEntry {
  std::string name, folder;
};
std::vector<SliceEntry> read_slice_list(const std::string& path);
const SliceEntry& find_slice(const std::vector<SliceEntry>& list, const std::string& name, const std::string& path);

struct Instance {
  std::string name, cell;
  std::vector<std::string> nets;  // in the cell's port order
  int line = 0;
};
struct Netlist {
  std::string name, file;
  std::vector<std::string> ports;
  std::vector<Instance> insts;
  const Instance* find(const std::string& inst) const;
};
// The .subckt `name` of a structural netlist. Throws "file:line: ..." on malformed input.
Netlist read_netlist(const std::string& path, const std::string& name);

struct Port {
  std::string net;
  char side = 'l';  // l r b t
  int track = 0;
  int line = 0;
};
struct Floorplan {
  std::string file;
  int rows = 0, gap = 0;
  std::vector<int> channels;
  std::vector<std::vector<std::string>> columns;
  std::vector<int> column_lines;
  std::vector<Port> ports;
  bool is_channel(int r) const;
};
Floorplan read_floorplan(const std::string& path);

// The width of the kit's IO pad cells: the SIZE of every sg13g2_IOPad* MACRO of the kit's
// sg13g2_io LEF (they must agree). Throws naming the file when absent or inconsistent.
Coord pad_width(const tech::Kit& kit);

struct Placed {
  const cells::CellGeom* cell = nullptr;
  std::string inst;  // instance name ("" for taps, fill, the edge strip)
  Coord x = 0;
  int row = 0;
  bool flip = false;  // mirrored about the x axis (a flipped row)
};

struct Options {
  int rounds = 400;             // negotiation rounds before the router gives up (a count)
};

struct Slice {
  std::string name;
  Coord width = 0, height = 0, strip = 0;
  int rows = 0;
  std::vector<Placed> placed;
  std::vector<std::string> nets;          // slice-level net names (ids index this)
  std::vector<geom::Shape> wires;         // routed shapes and port stubs (slice nets)
  std::vector<geom::Shape> pins;          // port pin shapes
  std::vector<geom::Label> labels;        // one per slice net on a shape of it
  cells::CellGeom edge;                   // the edge strip (rails and wells only)
  cells::CellGeom channel;                // a channel row: its rails only
  route::Stats stats;
  double route_ms = 0;
  int routed_nets = 0;
  double cell_area_um2 = 0;               // logic and storage instances (no taps, no fill)
  std::vector<std::string> pair_lines;    // the pairs passed to the router, as read
};

// Cell geometry by cell name (built once by the caller), and the names of the cell list's
// tap and fill cells (cells/cells.list kinds tap and fill).
using CellSource = std::function<const cells::CellGeom&(const std::string&)>;
struct Library {
  CellSource cell_of;
  std::string tap;
  std::vector<std::string> fills;
};

// Tile and route slice `e`. `root` is the repository. Throws std::runtime_error with one line
// (file:line where a file is at fault; the net and what blocked it when the router fails).
Slice build_slice(const tech::Kit& kit, const tech::Row& row, const std::string& root, const SliceEntry& e,
                  const Library& lib, const Options& opt);

// The slice's top structure (instances, wires, pins, labels, boundary) and the edge strip's.
std::vector<gds::Structure> slice_structures(const Slice& s, const tech::Kit& kit);
// Two slices side by side: top "<name>_abut".
gds::Structure abut_pair(const Slice& s);

}  // namespace tile
