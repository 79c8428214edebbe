// Command-line tool runs
#pragma once

#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "check.hpp"

namespace slarix::test {

// The whole text of a file, empty when there is none
std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

// What one run of a tool gave
struct ToolRun {
  int status = -1;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;  // the name = number lines of out
  bool clean = true;                      // out holds only such lines

  // A figure, NaN when the run printed none of that name
  double figure(const std::string& name) const;
};

// A tool under test. Each run goes through the shell with its arguments as
// they are written, keeps its output in SUITE_out.txt and SUITE_err.txt and
// is logged as "SUITE: running TOOL ARGUMENTS".
class Tool {
 public:
  Tool(std::string suite, std::string path);

  ToolRun run(const std::string& arguments) const;

  // Check that a run fails with the status and says the message, prints no
  // figure, and shows the usage text exactly when the status is 2
  void expect_failure(Checks& check, const std::string& what, const std::string& arguments, int status,
                      const std::string& message) const;

 private:
  std::string suite_;
  std::string path_;
  std::string name_;
};

// Runs the checks of a tool's suite and gives its exit status. The test is
// called with the words that `usage` names, the tool's path first; the body
// reads any others from argv.
template <typename Body>
int run_tool_suite(const std::string& suite, const std::string& usage, int argc, char** argv, Body&& body) {
  Checks check(suite);
  return run_suite(check, [&] {
    std::istringstream names(usage);
    int words = 0;
    for (std::string name; names >> name;) ++words;
    if (argc != words + 1) throw std::runtime_error("usage: test_" + suite + " " + usage);
    const Tool tool(suite, argv[1]);
    body(check, tool);
  });
}

}  // namespace slarix::test
