// Command-line tool runs
#include "tool_run.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <utility>

namespace slarix::test {

std::string read_text(const std::string& path) {
  std::ifstream stream(path);
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream stream(path);
  stream << text;
}

double ToolRun::figure(const std::string& name) const {
  const auto found = figures.find(name);
  return found == figures.end() ? NAN : found->second;
}

Tool::Tool(std::string suite, std::string path)
    : suite_(std::move(suite)), path_(std::move(path)), name_(path_.substr(path_.rfind('/') + 1)) {}

ToolRun Tool::run(const std::string& arguments) const {
  const std::string out = suite_ + "_out.txt";
  const std::string err = suite_ + "_err.txt";
  std::printf("%s: running %s %s\n", suite_.c_str(), name_.c_str(), arguments.c_str());
  std::fflush(stdout);
  const int raw = std::system(("'" + path_ + "' " + arguments + " >" + out + " 2>" + err).c_str());
  ToolRun result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.out = read_text(out);
  result.err = read_text(err);

  const std::regex figure(R"(^([a-z0-9_]+) = (-?[0-9][0-9.]*(e[-+][0-9]+)?)$)");
  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_match(line, match, figure)) {
      result.figures[match[1]] = std::stod(match[2]);
    } else {
      result.clean = false;
    }
  }
  return result;
}

void Tool::expect_failure(Checks& check, const std::string& what, const std::string& arguments, int status,
                          const std::string& message) const {
  const ToolRun result = run(arguments);
  std::string last_line = result.err;
  while (!last_line.empty() && last_line.back() == '\n') last_line.pop_back();
  last_line = last_line.substr(last_line.rfind('\n') + 1);
  const std::string detail = " (stderr: " + last_line + ")";
  check.that(what + ", exit status " + std::to_string(status) + detail, result.status == status);
  check.that(what + ", says '" + message + "'", result.err.find(message) != std::string::npos);
  check.that(what + ", prints no figure", result.out.empty());
  const bool usage = result.err.find("usage: " + name_) != std::string::npos;
  check.that(what + (status == 2 ? ", shows the usage text" : ", shows no usage text"), usage == (status == 2));
}

}  // namespace slarix::test
