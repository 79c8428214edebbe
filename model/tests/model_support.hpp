// Loop model test support
#pragma once

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "check.hpp"
#include "loop/params.hpp"

namespace slarix::test {

inline std::string read_file(const std::string& path) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error("cannot open " + path);
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

// Replace the line that starts with `key =`, or drop it when `line` is empty
inline std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
  std::istringstream input(text);
  std::string out;
  std::string current;
  bool found = false;
  while (std::getline(input, current)) {
    if (current.compare(0, key.size() + 2, key + " =") == 0) {
      found = true;
      if (!line.empty()) out += line + "\n";
      continue;
    }
    out += current + "\n";
  }
  if (!found) throw std::runtime_error("no line for " + key);
  return out;
}

// Expect a model error and show its message
template <typename Action>
void expect_error(Checks& check, const std::string& what, Action&& action) {
  try {
    action();
  } catch (const loop::ModelError& error) {
    check.that(what + " (error: " + error.what() + ")", true);
    return;
  } catch (const std::exception& error) {
    check.that(what + " (wrong exception: " + error.what() + ")", false);
    return;
  }
  check.that(what + " (no error raised)", false);
}

}  // namespace slarix::test
