// Rising edge detection
#pragma once

#include <string>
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

// Return the rising edges of a digital node from an ngspice eprint listing: lines of a time and
// a state such as 0s, 1s or 0u, one line a change. An edge is a line whose state starts with 1
// after a line whose state does not, so a node that starts high adds no edge at its first line.
// Lines that do not start with a number (the listing's headings) are skipped.
std::vector<double> event_rising_edges(const std::string& path);

}  // namespace slarix::measure
