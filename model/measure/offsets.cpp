// Reference to divided-clock edge offsets
#include "measure/offsets.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <numeric>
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

std::vector<double> usable_edges(const std::vector<double>& reference, double record_start,
                                 double record_end) {
  const double half = 0.5 * median_period(reference);
  std::vector<double> usable;
  for (double edge : reference) {
    if (edge - half >= record_start && edge + half <= record_end) usable.push_back(edge);
  }
  return usable;
}

std::size_t nearest_edge(const std::vector<double>& edges, double time) {
  if (edges.empty()) throw MeasureError("no edges to pair with");
  const std::size_t after =
      static_cast<std::size_t>(std::lower_bound(edges.begin(), edges.end(), time) - edges.begin());
  if (after == edges.size()) return after - 1;
  if (after == 0) return 0;
  const double late = edges[after] - time;
  const double early = edges[after - 1] - time;
  return std::abs(late) <= std::abs(early) ? after : after - 1;
}

OffsetFigures edge_offsets(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles) {
  if (cycles == 0) throw MeasureError("the offset window needs at least one reference cycle");
  if (reference.size() < 2) {
    throw MeasureError("too few reference edges (" + std::to_string(reference.size()) + ")");
  }
  if (divided.empty()) throw MeasureError("no divided-clock edges");

  // Keep edges with room on both sides
  const std::vector<double> usable = usable_edges(reference, record_start, record_end);
  if (usable.size() < cycles) {
    throw MeasureError("too few reference edges: " + std::to_string(usable.size()) +
                       " with half a period of record around them, " + std::to_string(cycles) +
                       " needed");
  }

  // Pair with the nearest divided edge
  OffsetFigures figures{0.0, 0.0, 0.0, {}};
  double sum = 0.0;
  for (std::size_t i = usable.size() - cycles; i < usable.size(); ++i) {
    const double offset = divided[nearest_edge(divided, usable[i])] - usable[i];
    figures.offsets.push_back(offset);
    figures.lock_error = std::max(figures.lock_error, std::abs(offset));
    sum += offset;
  }

  figures.mean_offset = sum / static_cast<double>(cycles);
  figures.static_phase_error = std::abs(figures.mean_offset);
  return figures;
}

SettleFigures settle_drift(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles) {
  if (cycles == 0) throw MeasureError("the settling window needs at least one reference cycle");

  // Pair both windows at once
  const std::vector<double> offsets =
      edge_offsets(reference, divided, record_start, record_end, 2 * cycles).offsets;
  const auto boundary = offsets.begin() + static_cast<std::ptrdiff_t>(cycles);

  // Compare the window means
  const double count = static_cast<double>(cycles);
  SettleFigures figures{0.0, 0.0, 0.0};
  figures.earlier_mean = std::accumulate(offsets.begin(), boundary, 0.0) / count;
  figures.later_mean = std::accumulate(boundary, offsets.end(), 0.0) / count;
  figures.drift = figures.later_mean - figures.earlier_mean;
  return figures;
}

bool settled(const SettleFigures& settle, double tolerance) { return std::abs(settle.drift) <= tolerance; }

}  // namespace slarix::measure
