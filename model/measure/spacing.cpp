// Phase spacing
#include "measure/spacing.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "measure/waveform.hpp"

namespace slarix::measure {

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
  return text;
}

}  // namespace

SpacingFigures phase_spacing(const std::array<std::vector<double>, phase_count>& edges,
                             double nominal_period) {
  if (!(nominal_period > 0.0)) throw MeasureError("nominal period must be positive");

  const std::vector<double>& reference = edges[0];
  if (reference.size() < 3) {
    throw MeasureError("phase 0 has " + std::to_string(reference.size()) +
                       " rising edges, at least 3 are needed for two whole cycles");
  }

  // Walk the cycles of phase 0
  SpacingFigures figures{};
  std::array<std::size_t, phase_count> next{};
  for (std::size_t k = 1; k < phase_count; ++k) {
    while (next[k] < edges[k].size() && edges[k][next[k]] <= reference.front()) ++next[k];
  }
  const std::size_t cycles = reference.size() - 1;
  for (std::size_t cycle = 0; cycle < cycles; ++cycle) {
    const double start = reference[cycle];
    const double end = reference[cycle + 1];
    double previous = start;
    for (std::size_t k = 1; k < phase_count; ++k) {
      const std::vector<double>& own = edges[k];
      if (next[k] >= own.size() || own[next[k]] > end) {
        throw MeasureError("phase " + std::to_string(k) + " has no rising edge in cycle " +
                           std::to_string(cycle + 1) + " of phase 0 (from " + picoseconds(start) + ")");
      }
      const double time = own[next[k]++];
      if (next[k] < own.size() && own[next[k]] <= end) {
        throw MeasureError("phase " + std::to_string(k) + " has two rising edges in cycle " +
                           std::to_string(cycle + 1) + " of phase 0 (from " + picoseconds(start) + ")");
      }
      if (!(time > previous)) {
        throw MeasureError("phase " + std::to_string(k) + " rises before phase " +
                           std::to_string(k - 1) + " in cycle " + std::to_string(cycle + 1) +
                           " of phase 0, so the phases are out of order");
      }
      figures.spacing[k - 1] += time - previous;
      previous = time;
    }
    figures.spacing[phase_count - 1] += end - previous;
  }

  // Scale to the nominal period
  figures.cycles = cycles;
  figures.period = (reference.back() - reference.front()) / static_cast<double>(cycles);
  figures.worst_error = -1.0;
  for (std::size_t k = 0; k < phase_count; ++k) {
    figures.spacing[k] /= static_cast<double>(cycles);
    figures.error[k] = figures.spacing[k] / figures.period * nominal_period -
                       nominal_period / static_cast<double>(phase_count);
    if (std::abs(figures.error[k]) > figures.worst_error) {
      figures.worst_error = std::abs(figures.error[k]);
      figures.worst_index = k;
    }
  }
  return figures;
}

}  // namespace slarix::measure
