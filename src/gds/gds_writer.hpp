// Minimal GDSII stream writer (records written by hand, no layout library).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace gds {

struct Point {
  int64_t x = 0, y = 0;
};

struct Boundary {
  int layer = 0, datatype = 0;
  std::vector<Point> pts;  // open ring; the writer closes it
};

struct Text {
  int layer = 0, texttype = 0;
  Point at;
  std::string text;
};

struct SRef {
  std::string cell;
  Point at;
  bool mirror_x = false;  // reflect about the x axis before rotation
  int angle = 0;          // degrees, multiples of 90
};

struct Structure {
  std::string name;
  std::vector<Boundary> boundaries;
  std::vector<Text> texts;
  std::vector<SRef> refs;
};

struct Library {
  std::string name = "TUFFSLICE";
  double user_unit = 1e-3;   // database unit in user units (um)
  double meter_unit = 1e-9;  // database unit in metres
  std::vector<Structure> structures;
};

// Encode a double as a GDSII 8-byte excess-64 real.
uint64_t real8(double v);

// Serialise the library into bytes.
std::vector<uint8_t> serialise(const Library& lib);

// Write atomically: to "<path>.tmp.<pid>", then rename. Nothing is left behind on error.
void write_file(const Library& lib, const std::string& path);

}  // namespace gds
