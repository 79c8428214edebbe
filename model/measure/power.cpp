// Supply power
#include "measure/power.hpp"

#include <algorithm>
#include <string>

namespace slarix::measure {

namespace {

double product_at(const Trace& voltage, const Trace& current, double time) {
  const std::vector<double>& t = voltage.time;
  const auto after = std::lower_bound(t.begin(), t.end(), time);
  const std::size_t i = static_cast<std::size_t>(after - t.begin());
  if (i == 0) return voltage.value[0] * current.value[0];
  if (i == t.size()) return voltage.value.back() * current.value.back();
  const double fraction = (time - t[i - 1]) / (t[i] - t[i - 1]);
  const double v = voltage.value[i - 1] + fraction * (voltage.value[i] - voltage.value[i - 1]);
  const double a = current.value[i - 1] + fraction * (current.value[i] - current.value[i - 1]);
  return v * a;
}

}  // namespace

double mean_power(const Trace& voltage, const Trace& current, CurrentSense sense, double start,
                  double end) {
  if (voltage.time != current.time) {
    throw MeasureError("vectors '" + voltage.name + "' and '" + current.name +
                       "' are not on the same time points");
  }
  if (!(end > start)) throw MeasureError("power window is empty");
  if (start < voltage.start() || end > voltage.end()) {
    throw MeasureError("power window runs outside the record");
  }

  // Integrate inside the window
  const std::vector<double>& t = voltage.time;
  const auto first = std::upper_bound(t.begin(), t.end(), start);
  const auto last = std::lower_bound(t.begin(), t.end(), end);
  double energy = 0.0;
  double previous_time = start;
  double previous = product_at(voltage, current, start);
  for (auto it = first; it != last; ++it) {
    const std::size_t i = static_cast<std::size_t>(it - t.begin());
    const double present = voltage.value[i] * current.value[i];
    energy += 0.5 * (previous + present) * (t[i] - previous_time);
    previous_time = t[i];
    previous = present;
  }
  const double closing = product_at(voltage, current, end);
  energy += 0.5 * (previous + closing) * (end - previous_time);

  const double power = energy / (end - start);
  const double drawn = sense == CurrentSense::SupplySource ? -power : power;
  if (!(drawn > 0.0)) {
    throw MeasureError("supply '" + voltage.name + "', '" + current.name +
                       "' delivers no power in the window (mean V*I " + std::to_string(power) +
                       " W), so the current's sign or column is wrong");
  }
  return drawn;
}

}  // namespace slarix::measure
