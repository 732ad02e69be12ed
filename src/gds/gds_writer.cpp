#include "gds/gds_writer.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <unistd.h>

namespace gds {
namespace {

enum : uint8_t {
  HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04,
  BGNSTR = 0x05, STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, SREF = 0x0A,
  TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E, XY = 0x10, ENDEL = 0x11,
  SNAME = 0x12, TEXTTYPE = 0x16, STRING = 0x19, STRANS = 0x1A, ANGLE = 0x1C,
};
enum : uint8_t { NODATA = 0, BITARRAY = 1, INT2 = 2, INT4 = 3, REAL8 = 5, ASCII = 6 };

class Out {
 public:
  std::vector<uint8_t> b;
  void u16(uint16_t v) { b.push_back(v >> 8); b.push_back(v & 0xff); }
  void u32(uint32_t v) { for (int s = 24; s >= 0; s -= 8) b.push_back((v >> s) & 0xff); }
  void head(uint8_t rec, uint8_t type, size_t payload) {
    if (payload + 4 > 0xffff) throw std::runtime_error("GDS record too long");
    u16(static_cast<uint16_t>(payload + 4));
    b.push_back(rec);
    b.push_back(type);
  }
  void none(uint8_t rec) { head(rec, NODATA, 0); }
  void i16(uint8_t rec, std::initializer_list<int> v) {
    head(rec, INT2, 2 * v.size());
    for (int x : v) u16(static_cast<uint16_t>(static_cast<int16_t>(x)));
  }
  void i32s(uint8_t rec, const std::vector<int64_t>& v) {
    head(rec, INT4, 4 * v.size());
    for (int64_t x : v) {
      if (x > INT32_MAX || x < INT32_MIN) throw std::runtime_error("GDS coordinate out of range");
      u32(static_cast<uint32_t>(static_cast<int32_t>(x)));
    }
  }
  void reals(uint8_t rec, std::initializer_list<double> v) {
    head(rec, REAL8, 8 * v.size());
    for (double x : v) {
      uint64_t r = real8(x);
      for (int s = 56; s >= 0; s -= 8) b.push_back((r >> s) & 0xff);
    }
  }
  void str(uint8_t rec, const std::string& s) {
    std::string t = s;
    if (t.size() % 2) t.push_back('\0');
    head(rec, ASCII, t.size());
    b.insert(b.end(), t.begin(), t.end());
  }
  void date(uint8_t rec) {  // fixed date: output is reproducible byte for byte
    i16(rec, {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0});
  }
};

}  // namespace

uint64_t real8(double v) {
  if (v == 0.0) return 0;
  uint64_t sign = 0;
  if (v < 0) { sign = 1; v = -v; }
  int exp = 64;
  while (v >= 1.0) { v /= 16.0; ++exp; }
  while (v < 1.0 / 16.0) { v *= 16.0; --exp; }
  if (exp < 0 || exp > 127) throw std::runtime_error("GDS real out of range");
  uint64_t mant = static_cast<uint64_t>(v * 72057594037927936.0);  // 2^56, truncated as is usual
  return (sign << 63) | (static_cast<uint64_t>(exp) << 56) | mant;
}

std::vector<uint8_t> serialise(const Library& lib) {
  Out o;
  o.i16(HEADER, {600});
  o.date(BGNLIB);
  o.str(LIBNAME, lib.name);
  o.reals(UNITS, {lib.user_unit, lib.meter_unit});
  for (const auto& s : lib.structures) {
    o.date(BGNSTR);
    o.str(STRNAME, s.name);
    for (const auto& bd : s.boundaries) {
      if (bd.pts.size() < 3) throw std::runtime_error("boundary with fewer than 3 points in " + s.name);
      o.none(BOUNDARY);
      o.i16(LAYER, {bd.layer});
      o.i16(DATATYPE, {bd.datatype});
      std::vector<int64_t> xy;
      for (const auto& p : bd.pts) { xy.push_back(p.x); xy.push_back(p.y); }
      xy.push_back(bd.pts.front().x);
      xy.push_back(bd.pts.front().y);
      o.i32s(XY, xy);
      o.none(ENDEL);
    }
    for (const auto& r : s.refs) {
      o.none(SREF);
      o.str(SNAME, r.cell);
      if (r.mirror_x || r.angle) {
        o.head(STRANS, BITARRAY, 2);
        o.u16(r.mirror_x ? 0x8000 : 0);
        if (r.angle) o.reals(ANGLE, {static_cast<double>(r.angle)});
      }
      o.i32s(XY, {r.at.x, r.at.y});
      o.none(ENDEL);
    }
    for (const auto& t : s.texts) {
      o.none(TEXT);
      o.i16(LAYER, {t.layer});
      o.i16(TEXTTYPE, {t.texttype});
      o.i32s(XY, {t.at.x, t.at.y});
      o.str(STRING, t.text);
      o.none(ENDEL);
    }
    o.none(ENDSTR);
  }
  o.none(ENDLIB);
  return o.b;
}

void write_file(const Library& lib, const std::string& path) {
  std::vector<uint8_t> bytes = serialise(lib);  // fails before any file is touched
  std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream f(tmp, std::ios::binary | std::ios::trunc);
    if (!f) throw std::runtime_error("cannot write " + tmp);
    f.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    f.close();
    if (!f) {
      std::remove(tmp.c_str());
      throw std::runtime_error("error writing " + tmp);
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw std::runtime_error("cannot rename " + tmp + " to " + path);
  }
}

}  // namespace gds
