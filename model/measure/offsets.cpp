// Reference to divided-clock edge offsets
#include "measure/offsets.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "measure/waveform.hpp"

namespace slarix::measure {

double median_period(const std::vector<double>& edges) {
  if (edges.size() < 2) throw MeasureError("too few edges to find a period");
  std::vector<double> periods;
  for (std::size_t i = 1; i < edges.size(); ++i) periods.push_back(edges[i] - edges[i - 1]);
  std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
  return periods[periods.size() / 2];
}

OffsetFigures edge_offsets(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles) {
  if (cycles == 0) throw MeasureError("the offset window needs at least one reference cycle");
  if (reference.size() < 2) {
    throw MeasureError("too few reference edges (" + std::to_string(reference.size()) + ")");
  }
  if (divided.empty()) throw MeasureError("no divided-clock edges");

  const double half = 0.5 * median_period(reference);

  // Keep edges with room on both sides
  std::vector<double> usable;
  for (double edge : reference) {
    if (edge - half >= record_start && edge + half <= record_end) usable.push_back(edge);
  }
  if (usable.size() < cycles) {
    throw MeasureError("too few reference edges: " + std::to_string(usable.size()) +
                       " with half a period of record around them, " + std::to_string(cycles) +
                       " needed");
  }

  // Pair with the nearest divided edge
  OffsetFigures figures{0.0, 0.0, 0.0, {}};
  double sum = 0.0;
  for (std::size_t i = usable.size() - cycles; i < usable.size(); ++i) {
    const double edge = usable[i];
    const auto after = std::lower_bound(divided.begin(), divided.end(), edge);
    double offset = 0.0;
    if (after == divided.end()) {
      offset = divided.back() - edge;
    } else if (after == divided.begin()) {
      offset = *after - edge;
    } else {
      const double late = *after - edge;
      const double early = *(after - 1) - edge;
      offset = std::abs(late) <= std::abs(early) ? late : early;
    }
    figures.offsets.push_back(offset);
    figures.lock_error = std::max(figures.lock_error, std::abs(offset));
    sum += offset;
  }

  figures.mean_offset = sum / static_cast<double>(cycles);
  figures.static_phase_error = std::abs(figures.mean_offset);
  return figures;
}

}  // namespace slarix::measure
