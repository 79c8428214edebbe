// Rising edge detection
#pragma once

#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

struct EdgeThreshold {
  double level;
  double hysteresis;
};

// Threshold at half the supply, hysteresis a tenth of the supply below it
EdgeThreshold half_supply(double vdd);

// Return the times at which the trace rises through the threshold level,
// interpolated linearly between the two samples that straddle it. An edge
// counts only after the trace has been below level - hysteresis since the
// previous edge, so ringing around the level adds no edge.
std::vector<double> rising_edges(const Trace& trace, const EdgeThreshold& threshold);

}  // namespace slarix::measure
