// Rising edge detection
#include "measure/edges.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>

namespace slarix::measure {

EdgeThreshold half_supply(double vdd) {
  if (!(vdd > 0.0)) throw MeasureError("supply voltage must be positive");
  return {0.5 * vdd, 0.1 * vdd};
}

std::vector<double> rising_edges(const Trace& trace, const EdgeThreshold& threshold) {
  if (!(threshold.hysteresis >= 0.0)) throw MeasureError("hysteresis must not be negative");

  const std::vector<double>& t = trace.time;
  const std::vector<double>& v = trace.value;
  const double level = threshold.level;
  const double rearm = threshold.level - threshold.hysteresis;

  std::vector<double> edges;
  if (v.empty()) return edges;

  bool armed = v.front() < rearm;
  for (std::size_t i = 1; i < v.size(); ++i) {
    // Take a crossing
    if (armed && v[i - 1] < level && v[i] >= level) {
      const double fraction = (level - v[i - 1]) / (v[i] - v[i - 1]);
      edges.push_back(t[i - 1] + fraction * (t[i] - t[i - 1]));
      armed = false;
    }

    // Rearm below the band
    if (v[i] < rearm) armed = true;
  }
  return edges;
}

std::vector<double> event_rising_edges(const std::string& path) {
  std::ifstream stream(path);
  if (!stream) throw MeasureError("cannot read " + path);

  std::vector<double> edges;
  std::string line;
  bool seen = false;
  bool high = false;
  double last = 0.0;
  while (std::getline(stream, line)) {
    // Take lines of a time and a state
    std::istringstream fields(line);
    std::string time_text;
    std::string state;
    if (!(fields >> time_text >> state)) continue;
    char* end = nullptr;
    const double time = std::strtod(time_text.c_str(), &end);
    if (end == time_text.c_str() || *end != '\0') continue;
    if (seen && time < last) throw MeasureError("event times in " + path + " go backwards at " + time_text);

    const bool now_high = state[0] == '1';
    if (seen && now_high && !high) edges.push_back(time);
    seen = true;
    high = now_high;
    last = time;
  }
  if (!seen) throw MeasureError("no events in " + path);
  return edges;
}

}  // namespace slarix::measure
