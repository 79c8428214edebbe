// ngspice run figures
#include "measure/ngspice_log.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "measure/waveform.hpp"

namespace slarix::measure {

double ngspice_cpu_seconds(const std::string& log_text) {
  // Sum the netlist steps once and the last cumulative analysis time
  static const std::regex line(
      R"(^\s*(Netlist loading time|Subckt and Param expansion time|Netlist parsing time|Total analysis time \(seconds\))\s*=\s*(\S+)\s*$)");
  double load = -1.0;
  double expansion = -1.0;
  double parsing = -1.0;
  double analysis = -1.0;
  std::istringstream lines(log_text);
  std::string text;
  while (std::getline(lines, text)) {
    std::smatch match;
    if (!std::regex_match(text, match, line)) continue;
    char* end = nullptr;
    const double value = std::strtod(match[2].str().c_str(), &end);
    if (*end != '\0' || !std::isfinite(value) || value < 0.0) {
      throw MeasureError("ngspice time '" + match[2].str() + "' is not a number");
    }
    const std::string label = match[1];
    if (label == "Netlist loading time") {
      load = value;
    } else if (label == "Subckt and Param expansion time") {
      expansion = value;
    } else if (label == "Netlist parsing time") {
      parsing = value;
    } else {
      analysis = value;
    }
  }
  if (analysis < 0.0) throw MeasureError("the ngspice log holds no total analysis time");
  if (load < 0.0 || expansion < 0.0 || parsing < 0.0) {
    throw MeasureError("the ngspice log lacks one of its netlist loading, expansion and parsing times");
  }
  return load + expansion + parsing + analysis;
}

}  // namespace slarix::measure
