// Command lines of the measurement tools
#include "measure/options.hpp"

#include <cmath>
#include <cstdlib>
#include <iostream>

namespace slarix::measure {

namespace {

// Whether the whole text is one finite number
bool read_number(const std::string& text, double& value) {
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return !text.empty() && *end == '\0' && std::isfinite(value);
}

}  // namespace

double parse_number(const std::string& option, const std::string& text) {
  double value = 0.0;
  if (!read_number(text, value)) throw UsageError(option + " needs a number, not '" + text + "'");
  return value;
}

double parse_positive(const std::string& option, const std::string& text) {
  double value = 0.0;
  if (!read_number(text, value) || value <= 0.0) {
    throw UsageError(option + " needs a number greater than 0, not '" + text + "'");
  }
  return value;
}

std::size_t parse_count(const std::string& option, const std::string& text) {
  char* end = nullptr;
  const long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || *end != '\0' || value < 1) {
    throw UsageError(option + " needs a whole number of at least 1, not '" + text + "'");
  }
  return static_cast<std::size_t>(value);
}

Layout parse_layout(const std::string& option, const std::string& text) {
  if (text == "pairs") return Layout::Pairs;
  if (text == "single") return Layout::SingleScale;
  throw UsageError(option + " is pairs or single, not '" + text + "'");
}

CommandLine::CommandLine(int argc, char** argv, const char* usage)
    : words_(argv + 1, argv + argc), usage_(usage) {}

bool CommandLine::next() {
  if (next_ >= words_.size()) return false;
  word_ = words_[next_++];
  return true;
}

const std::string& CommandLine::value() {
  if (next_ >= words_.size()) throw UsageError(word_ + " needs a value");
  return words_[next_++];
}

void CommandLine::operand(std::string& into, const std::string& second) const {
  if (word_ == "-h" || word_ == "--help") {
    std::cout << usage_;
    std::exit(0);
  }
  if (!word_.empty() && word_[0] == '-') throw UsageError("unknown option " + word_);
  if (!into.empty()) throw UsageError(second);
  into = word_;
}

int run_tool(const std::string& name, const char* usage, const std::function<int()>& body,
             const std::string& label) {
  try {
    return body();
  } catch (const UsageError& error) {
    std::cerr << name << ": " << error.what() << "\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << name << ": " << label << ": " << error.what() << "\n";
    return 1;
  }
}

}  // namespace slarix::measure
