// Rising edge detection
#include "measure/edges.hpp"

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

}  // namespace slarix::measure
