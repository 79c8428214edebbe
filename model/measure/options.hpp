// Command lines of the measurement tools
#pragma once

#include <cstddef>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

// A call whose words are off. The tool says why, shows its usage text and exits 2.
class UsageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Option values, each refused unless the whole text is one
double parse_number(const std::string& option, const std::string& text);
double parse_positive(const std::string& option, const std::string& text);
std::size_t parse_count(const std::string& option, const std::string& text);
Layout parse_layout(const std::string& option, const std::string& text);

// The words after a tool's name, read as options with their values and one operand:
//
//   CommandLine line(argc, argv, usage_text);
//   while (line.next()) {
//     if (line.is("--vdd")) {
//       options.vdd = line.number();
//     } else {
//       line.operand(options.file, "more than one waveform file given");
//     }
//   }
class CommandLine {
 public:
  CommandLine(int argc, char** argv, const char* usage);

  // Moves to the next word, false after the last
  bool next();

  // The word that next moved to
  const std::string& word() const { return word_; }
  bool is(const char* option) const { return word_ == option; }

  // The value after the option, and the same read as a number
  const std::string& value();
  double number() { return parse_number(word_, value()); }
  double positive() { return parse_positive(word_, value()); }
  std::size_t count() { return parse_count(word_, value()); }
  Layout layout() { return parse_layout(word_, value()); }

  // Takes a word that no option claimed. -h and --help print the usage text
  // and exit 0, another option is unknown, and a word is the operand unless
  // the operand is given already, which is refused with `second`.
  void operand(std::string& into, const std::string& second) const;

 private:
  std::vector<std::string> words_;
  std::size_t next_ = 0;
  std::string word_;
  const char* usage_;
};

// Runs a tool's body and gives its exit status: the body's own, 2 after a
// UsageError, shown with the usage text, and 1 after any other error, shown
// as "NAME: LABEL: message"
int run_tool(const std::string& name, const char* usage, const std::function<int()>& body,
             const std::string& label = "error");

}  // namespace slarix::measure
