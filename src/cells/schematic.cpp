#include "cells/schematic.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cells {

namespace {
std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}
}  // namespace

bool Subckt::has_port(const std::string& n) const {
  return std::find(ports.begin(), ports.end(), n) != ports.end();
}

const Device* Subckt::device(const std::string& n) const {
  for (const auto& d : devices)
    if (d.name == n) return &d;
  return nullptr;
}

Coord parse_length_nm(const std::string& v) {
  size_t pos = 0;
  double x = std::stod(v, &pos);
  std::string suf = lower(v.substr(pos));
  double scale = 1.0;  // metres
  if (suf.empty()) scale = 1.0;
  else if (suf == "u" || suf == "um") scale = 1e-6;
  else if (suf == "n" || suf == "nm") scale = 1e-9;
  else if (suf == "m") scale = 1e-3;
  else if (suf == "p") scale = 1e-12;
  else throw std::runtime_error("unknown unit in '" + v + "'");
  return static_cast<Coord>(std::llround(x * scale * 1e9));
}

std::map<std::string, Subckt> read_spice(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error(path + ": cannot read schematic");
  // Join continuation lines, keeping the first line number of each statement.
  std::vector<std::pair<int, std::string>> stmts;
  std::string line;
  int n = 0;
  while (std::getline(f, line)) {
    ++n;
    auto c = line.find(';');
    if (c != std::string::npos) line.resize(c);
    std::string t = line;
    t.erase(0, t.find_first_not_of(" \t\r"));
    if (t.empty() || t[0] == '*') continue;
    if (t[0] == '+') {
      if (stmts.empty()) throw std::runtime_error(path + ":" + std::to_string(n) + ": continuation without a statement");
      stmts.back().second += " " + t.substr(1);
    } else {
      stmts.emplace_back(n, t);
    }
  }
  std::map<std::string, Subckt> out;
  Subckt* cur = nullptr;
  for (const auto& [ln, st] : stmts) {
    std::istringstream is(st);
    std::vector<std::string> tok;
    std::string w;
    while (is >> w) tok.push_back(w);
    auto where = path + ":" + std::to_string(ln) + ": ";
    std::string k = lower(tok[0]);
    if (k == ".subckt") {
      if (cur) throw std::runtime_error(where + ".subckt inside .subckt " + cur->name);
      if (tok.size() < 2) throw std::runtime_error(where + ".subckt without a name");
      Subckt s;
      s.name = tok[1];
      s.file = path;
      for (size_t i = 2; i < tok.size(); ++i) {
        if (tok[i].find('=') != std::string::npos) break;
        s.ports.push_back(tok[i]);
      }
      if (out.count(s.name)) throw std::runtime_error(where + "subcircuit " + s.name + " defined twice");
      cur = &(out[s.name] = s);
    } else if (k == ".ends") {
      if (!cur) throw std::runtime_error(where + ".ends without .subckt");
      cur = nullptr;
    } else if (k[0] == '.') {
      continue;  // .param etc. are not part of the device list
    } else if (k[0] == 'x') {
      if (!cur) throw std::runtime_error(where + "device outside a subcircuit");
      if (tok.size() < 6) throw std::runtime_error(where + "device needs d g s b model");
      Device d;
      d.name = tok[0];
      d.line = ln;
      d.d = tok[1]; d.g = tok[2]; d.s = tok[3]; d.b = tok[4];
      std::string model = tok[5];
      if (model == "sg13_hv_nmos") d.pmos = false;
      else if (model == "sg13_hv_pmos") d.pmos = true;
      else throw std::runtime_error(where + "device model '" + model + "' is not sg13_hv_nmos/sg13_hv_pmos");
      for (size_t i = 6; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw std::runtime_error(where + "parameter without '=': " + tok[i]);
        std::string key = lower(tok[i].substr(0, eq)), val = tok[i].substr(eq + 1);
        try {
          if (key == "w") d.w = parse_length_nm(val);
          else if (key == "l") d.l = parse_length_nm(val);
          else if (key == "m" || key == "ng") {
            if (std::stod(val) != 1.0) throw std::runtime_error("write fingers as separate devices");
          }
        } catch (const std::exception& e) {
          throw std::runtime_error(where + d.name + ": bad " + key + "=" + val + " (" + e.what() + ")");
        }
      }
      if (d.w <= 0 || d.l <= 0) throw std::runtime_error(where + d.name + ": w and l are required");
      if (cur->device(d.name)) throw std::runtime_error(where + "device " + d.name + " defined twice");
      cur->devices.push_back(d);
    } else {
      throw std::runtime_error(where + "unexpected statement '" + tok[0] + "' (X-form devices only)");
    }
  }
  if (cur) throw std::runtime_error(path + ": subcircuit " + cur->name + " has no .ends");
  return out;
}

}  // namespace cells
