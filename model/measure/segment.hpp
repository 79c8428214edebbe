// Phase-step segment
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

struct SegmentFigures {
  std::size_t cycles;        // usable reference edges at or after the segment start
  double first_offset;       // seconds, positive when div is late
  double last_offset;        // seconds
  std::size_t ratio_min;     // fewest clock edges between successive paired divided edges
  std::size_t ratio_max;     // most clock edges between them
  double control_change;     // control at the last segment edge less that at the first, volts
  std::size_t shared_edges;  // segment edges paired with the divided edge of the edge before
  std::size_t divided_span;  // divided edges from the first paired one to the last
  std::vector<double> offsets;  // divided less reference edge at every segment edge, seconds
};

struct SegmentRules {
  double min_step;                            // smallest |first_offset| that can show a correction, seconds
  std::optional<std::size_t> expected_ratio;  // clock edges per divided period
};

// Pair every usable reference edge r_k at or after start with its nearest
// divided edge d_k, as edge_offsets does. The ratio of interval k is the
// number of clock edges in [d_k, d_k+1), and the control is interpolated
// linearly at the first and the last r_k. Fewer than 3 edges is an error.
SegmentFigures phase_step_segment(const std::vector<double>& reference, const std::vector<double>& divided,
                                  const std::vector<double>& clock, const Trace& control,
                                  double record_start, double record_end, double start);

// Describe each rule that the segment breaks, with its figures, and return
// nothing when it shows a correction. The oscillator's gain is positive, so
// a late divided clock must make the control rise and an early one fall.
std::vector<std::string> segment_faults(const SegmentFigures& segment, const SegmentRules& rules);

}  // namespace slarix::measure
