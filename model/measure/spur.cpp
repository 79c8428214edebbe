// Reference spur from edge phase
#include "measure/spur.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <sstream>
#include <string>

#include "measure/waveform.hpp"

namespace slarix::measure {

SpurFigures reference_spur(const std::vector<double>& reference, const std::vector<double>& clock,
                           std::size_t cycles) {
  constexpr double pi = 3.14159265358979323846;

  if (cycles < 2) {
    throw MeasureError("the spur window needs at least two reference cycles to tell the spur from a drift");
  }
  if (reference.size() < cycles + 1) {
    throw MeasureError("too few reference edges for the spur window: " +
                       std::to_string(reference.size()) + ", " + std::to_string(cycles + 1) +
                       " needed");
  }

  // Place the window on whole reference cycles
  const double first = reference[reference.size() - cycles - 1];
  const double last = reference.back();
  const double reference_period = (last - first) / static_cast<double>(cycles);

  const auto begin = std::lower_bound(clock.begin(), clock.end(), first);
  const auto end = std::lower_bound(clock.begin(), clock.end(), last);
  if (end == clock.end()) {
    throw MeasureError("clock record ends before the spur window closes");
  }
  const std::size_t inside = static_cast<std::size_t>(end - begin);
  const int ratio = static_cast<int>(std::lround(static_cast<double>(inside) / cycles));
  if (ratio < 1) {
    throw MeasureError("too few clock edges in the spur window: " + std::to_string(inside));
  }
  const std::size_t samples = static_cast<std::size_t>(ratio) * cycles;
  if (static_cast<std::size_t>(clock.end() - begin) < samples) {
    throw MeasureError("too few clock edges after the spur window opens: " +
                       std::to_string(clock.end() - begin) + ", " + std::to_string(samples) +
                       " needed");
  }

  // Fit the ideal edges through the cycle means, which a pattern repeating every cycle moves alike
  const std::size_t per_cycle = static_cast<std::size_t>(ratio);
  const double cycle_count = static_cast<double>(cycles);
  const double cycle_middle = 0.5 * (cycle_count - 1.0);
  std::vector<double> means(cycles, 0.0);
  for (std::size_t k = 0; k < cycles; ++k) {
    for (std::size_t j = 0; j < per_cycle; ++j) means[k] += begin[k * per_cycle + j];
    means[k] /= static_cast<double>(per_cycle);
  }
  double mean_of_means = 0.0;
  for (const double mean : means) mean_of_means += mean;
  mean_of_means /= cycle_count;
  double covariance = 0.0;
  double variance = 0.0;
  for (std::size_t k = 0; k < cycles; ++k) {
    const double dk = static_cast<double>(k) - cycle_middle;
    covariance += dk * (means[k] - mean_of_means);
    variance += dk * dk;
  }
  const double period = covariance / variance / static_cast<double>(per_cycle);
  const double intercept =
      mean_of_means - period * (static_cast<double>(per_cycle) * cycle_middle + 0.5 * (static_cast<double>(per_cycle) - 1.0));
  const double count = static_cast<double>(samples);

  // Require an output locked to the reference
  const double measured_ratio = reference_period / period;
  if (!(std::abs(measured_ratio - ratio) <= 0.01 * ratio)) {
    std::ostringstream message;
    message << "clock is not locked to " << ratio << " times the reference (ratio "
            << measured_ratio << "), so it has no reference spur to read";
    throw MeasureError(message.str());
  }

  // Take the reference bin
  std::complex<double> bin(0.0, 0.0);
  for (std::size_t i = 0; i < samples; ++i) {
    const double ideal = intercept + period * static_cast<double>(i);
    const double phase = 2.0 * pi * (begin[i] - ideal) / period;
    const double angle = -2.0 * pi * static_cast<double>(cycles) * static_cast<double>(i) / count;
    bin += phase * std::complex<double>(std::cos(angle), std::sin(angle));
  }

  SpurFigures figures{};
  figures.beta = 2.0 * std::abs(bin) / count;
  figures.ratio = ratio;
  figures.samples = samples;
  if (!(figures.beta > 0.0)) {
    throw MeasureError("phase deviation at the reference frequency is exactly zero");
  }
  figures.spur_dbc = 20.0 * std::log10(figures.beta / 2.0);
  return figures;
}

}  // namespace slarix::measure
