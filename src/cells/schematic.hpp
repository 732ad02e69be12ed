// Reader for our hand-written schematics: SPICE subcircuits with X-form
// sg13_hv_nmos / sg13_hv_pmos devices (the LVS reference; never derived from layout).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "tech/tech.hpp"

namespace cells {

using tech::Coord;

struct Device {
  std::string name;   // instance name as written, e.g. XMN1
  bool pmos = false;  // sg13_hv_pmos
  std::string d, g, s, b;
  Coord w = 0, l = 0;  // nm
  int line = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string file;
  bool has_port(const std::string& n) const;
  const Device* device(const std::string& name) const;
};

// Parse every subcircuit of a file. Throws std::runtime_error "file:line: message" on
// malformed input (unknown device model, missing W/L, unterminated subcircuit ...).
std::map<std::string, Subckt> read_spice(const std::string& path);

// Parse "1u", "0.45u", "450n", "4.5e-7" into nm.
Coord parse_length_nm(const std::string& v);

}  // namespace cells
