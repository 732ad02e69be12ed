// The project's small text files (cell list, recipes, row description, pair lists): words
// separated by blanks, '#' starts a comment. One reader for all of them.
#pragma once
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace tech {

// Calls fn(words, where, line) for every line that holds a word; `where` is "path:line: "
// for error messages. Throws std::runtime_error(missing) when the file cannot be read.
template <class F>
void for_each_line(const std::string& path, const std::string& missing, F&& fn) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error(missing);
  std::string line;
  int n = 0;
  while (std::getline(f, line)) {
    ++n;
    auto h = line.find('#');
    if (h != std::string::npos) line.resize(h);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    fn(words, path + ":" + std::to_string(n) + ": ", n);
  }
}

}  // namespace tech
