// Phase-step segment
#include "measure/segment.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "measure/offsets.hpp"

namespace slarix::measure {

namespace {

std::string format(const char* pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string picoseconds(double seconds) { return format("%.1f ps", seconds * 1e12); }

std::string nanoseconds(double seconds) { return format("%.3f ns", seconds * 1e9); }

double value_at(const Trace& trace, double time) {
  if (time < trace.start() || time > trace.end()) {
    throw MeasureError("vector '" + trace.name + "' has no value at " + nanoseconds(time));
  }
  const std::vector<double>& t = trace.time;
  const std::size_t i = static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), time) - t.begin());
  if (t[i] == time) return trace.value[i];
  const double fraction = (time - t[i - 1]) / (t[i] - t[i - 1]);
  return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

std::size_t edges_before(const std::vector<double>& edges, double time) {
  return static_cast<std::size_t>(std::lower_bound(edges.begin(), edges.end(), time) - edges.begin());
}

}  // namespace

SegmentFigures phase_step_segment(const std::vector<double>& reference, const std::vector<double>& divided,
                                  const std::vector<double>& clock, const Trace& control,
                                  double record_start, double record_end, double start) {
  if (divided.empty()) throw MeasureError("no divided-clock edges");

  // Take the usable reference edges from the start on
  std::vector<double> edges;
  for (double edge : usable_edges(reference, record_start, record_end)) {
    if (edge >= start) edges.push_back(edge);
  }
  if (edges.size() < 3) {
    throw MeasureError("the segment from " + nanoseconds(start) + " holds " +
                       std::to_string(edges.size()) + " usable reference edges, 3 needed");
  }

  // Pair with the nearest divided edge
  std::vector<std::size_t> paired;
  for (double edge : edges) paired.push_back(nearest_edge(divided, edge));
  SegmentFigures figures{edges.size(), 0.0, 0.0, 0, 0, 0.0, 0, 0, {}};
  for (std::size_t k = 1; k < paired.size(); ++k) {
    if (paired[k] == paired[k - 1]) ++figures.shared_edges;
  }
  figures.divided_span = paired.back() - paired.front() + 1;

  // Read the offsets at both ends
  figures.first_offset = divided[paired.front()] - edges.front();
  figures.last_offset = divided[paired.back()] - edges.back();
  for (std::size_t k = 0; k < edges.size(); ++k) figures.offsets.push_back(divided[paired[k]] - edges[k]);

  // Count clock edges between successive paired divided edges
  for (std::size_t k = 1; k < paired.size(); ++k) {
    const std::size_t count =
        edges_before(clock, divided[paired[k]]) - edges_before(clock, divided[paired[k - 1]]);
    figures.ratio_min = k == 1 ? count : std::min(figures.ratio_min, count);
    figures.ratio_max = std::max(figures.ratio_max, count);
  }

  // Read the control at both ends
  figures.control_change = value_at(control, edges.back()) - value_at(control, edges.front());
  return figures;
}

std::vector<std::string> segment_faults(const SegmentFigures& segment, const SegmentRules& rules) {
  std::vector<std::string> faults;
  const std::string cycles = std::to_string(segment.cycles);
  const std::string ratios =
      "clock edges per divided period range from " + std::to_string(segment.ratio_min) + " to " +
      std::to_string(segment.ratio_max);

  // Require one divided edge for every reference edge
  if (segment.shared_edges > 0) {
    faults.push_back(std::to_string(segment.shared_edges) + " of " + cycles +
                     " reference edges pair with the same divided edge as the edge before them");
  }
  if (segment.divided_span != segment.cycles) {
    faults.push_back(std::to_string(segment.divided_span) +
                     " divided edges from the first paired one to the last, against " + cycles +
                     " reference edges");
  }

  // Require a steady ratio
  if (segment.ratio_min != segment.ratio_max) faults.push_back(ratios);
  if (rules.expected_ratio &&
      (segment.ratio_min != *rules.expected_ratio || segment.ratio_max != *rules.expected_ratio)) {
    faults.push_back(ratios + ", " + std::to_string(*rules.expected_ratio) + " expected");
  }

  // Require a step that a correction can show
  if (std::abs(segment.first_offset) < rules.min_step) {
    faults.push_back("first offset " + picoseconds(segment.first_offset) + " is below the " +
                     picoseconds(rules.min_step) + " step that a correction needs");
  }

  // Require a correction toward zero
  if (!(segment.control_change * segment.first_offset > 0.0)) {
    faults.push_back("control changes by " + format("%.3f mV", segment.control_change * 1e3) +
                     " after a first offset of " + picoseconds(segment.first_offset) + ", the wrong sign");
  }
  if (!(std::abs(segment.last_offset) < std::abs(segment.first_offset))) {
    faults.push_back("last offset " + picoseconds(segment.last_offset) +
                     " is no smaller in magnitude than the first offset " + picoseconds(segment.first_offset));
  }
  return faults;
}

}  // namespace slarix::measure
