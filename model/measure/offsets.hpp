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

// Pair each of the last `cycles` reference edges with its nearest divided
// edge. Only reference edges with half a reference period of record on either
// side are used, because a late divided edge past the end of the record
// would otherwise be paired with the one a whole period early.
OffsetFigures edge_offsets(const std::vector<double>& reference, const std::vector<double>& divided,
                           double record_start, double record_end, std::size_t cycles);

// Median spacing of successive edges
double median_period(const std::vector<double>& edges);

}  // namespace slarix::measure
