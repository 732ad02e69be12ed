// Writes a small GDS with every record kind our writer emits; gds_roundtrip.py reads it
// back with klayout.db and compares.
#include <cstdio>

#include "gds/gds_writer.hpp"

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: gds_sample OUT.gds\n");
    return 2;
  }
  gds::Library lib;
  gds::Structure leaf;
  leaf.name = "leaf";
  leaf.boundaries.push_back({8, 0, {{0, 0}, {1000, 0}, {1000, 500}, {0, 500}}});
  leaf.boundaries.push_back({1, 0, {{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 400}, {0, 400}}});
  leaf.texts.push_back({8, 25, {500, 250}, "Y"});
  gds::Structure top;
  top.name = "top_cell";
  top.refs.push_back({"leaf", {0, 0}, false, 0});
  top.refs.push_back({"leaf", {5000, 2000}, true, 0});    // MX
  top.refs.push_back({"leaf", {9000, 0}, true, 180});     // MY
  top.refs.push_back({"leaf", {12000, 3000}, false, 90});  // R90
  lib.structures = {leaf, top};
  gds::write_file(lib, argv[1]);
  return 0;
}
