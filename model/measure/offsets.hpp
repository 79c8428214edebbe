// Reference to divided-clock edge offsets
#pragma once

#include <cstddef>
#include <vector>

namespace slarix::measure {

struct OffsetFigures {
  double lock_error;          // largest |offset| in the window, seconds
  double static_phase_error;  // |mean offset|, seconds
  double mean_offset;         // signed mean, seconds, positive when div is late
  std::vector<double> offsets;
};

struct SettleFigures {
  double earlier_mean;  // mean offset over the window before the last, seconds
  double later_mean;    // mean offset over the last window, seconds
  double drift;         // later_mean - earlier_mean, seconds
};

// Pair each of the last `cycles` reference edges with its nearest divided
// edge. Only reference edges with half a reference period of record on either
// side are used, because a late divided edge past the end of the record
// would otherwise be paired with the one a whole period early.
OffsetFigures edge_offsets(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles);

// Mean offsets over the last two windows of `cycles` reference edges each,
// paired and chosen as edge_offsets does
SettleFigures settle_drift(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles);

// True when the two window means lie within tolerance of each other
bool settled(const SettleFigures& settle, double tolerance);

// Reference edges with half a reference period of record on both sides
std::vector<double> usable_edges(const std::vector<double>& reference, double record_start,
                                 double record_end);

// Index of the edge nearest to time, the later one on a tie
std::size_t nearest_edge(const std::vector<double>& edges, double time);

// Median spacing of successive edges
double median_period(const std::vector<double>& edges);

}  // namespace slarix::measure
