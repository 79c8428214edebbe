// Phase spacing
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace slarix::measure {

constexpr std::size_t phase_count = 8;

struct SpacingFigures {
  double period;                                // mean period of phase 0, seconds
  std::size_t cycles;                           // whole cycles of phase 0 measured
  std::array<double, phase_count> spacing;      // mean delay from phase k to phase k + 1, seconds
  std::array<double, phase_count> error;        // spacing scaled to the nominal period, less a nominal eighth
  double worst_error;                           // largest |error|, seconds
  std::size_t worst_index;                      // spacing k of that error (phase k to phase k + 1)
};

// Spacing of eight phases from their rising edges. Each whole cycle of phase 0
// must hold exactly one edge of every other phase, in the order 1 to 7, so a
// missing, doubled or swapped edge is an error rather than a wrong figure.
// Each mean spacing is taken as a share of the measured period and scaled to
// the nominal period, so the error is the one at the nominal frequency.
SpacingFigures phase_spacing(const std::array<std::vector<double>, phase_count>& edges,
                             double nominal_period);

}  // namespace slarix::measure
