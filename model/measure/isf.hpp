// Impulse sensitivity from charge kicks
#pragma once

#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

// Equal current pulses into one node, each of the given width and charge
struct Kicks {
  std::vector<double> starts;
  double width = 0.0;
  double charge = 0.0;
};

struct IsfSettings {
  // Edges this many periods after a kick's start are left out of the fit. The
  // ring's common mode takes about three periods to settle after a kick into one node.
  double settle_periods = 3.5;
  // Edges this many periods before the first kick set the baseline
  double lead_periods = 4.0;
  // Order of the polynomial that takes up the slow drift of the edge times. The ring's
  // period settles for hundreds of nanoseconds after its start, and orders below 8 left
  // part of that in the shifts.
  int drift_order = 9;
  std::size_t min_kicks = 20;
};

struct IsfPoint {
  std::size_t kick = 0;
  double theta = 0.0;        // kick centre after the rising crossing of positive - negative, rad
  double shift = 0.0;        // edge time shift, later is positive, s
  double per_coulomb = 0.0;  // phase advance per charge, rad/C
  double gamma = 0.0;        // per_coulomb * qmax
};

struct IsfResult {
  double period = 0.0;
  double swing = 0.0;        // peak-to-peak of the kicked node over the cycle before the first kick
  double capacitance = 0.0;  // median of charge over the voltage step of each kick
  double qmax = 0.0;         // capacitance * swing
  double rms = 0.0;
  double dc = 0.0;
  double residual = 0.0;     // rms edge-time residual of the fit, s
  std::vector<IsfPoint> points;
};

// The kicks go into the node of trace positive. Edges are the rising zero
// crossings of positive - negative. Each kick's edge shift is the step in the
// edge times across it, fitted with one offset for every stretch between
// kicks and a common drift polynomial.
IsfResult impulse_sensitivity(const Trace& positive, const Trace& negative, const Kicks& kicks,
                              const IsfSettings& settings);

// Mean and rms of gamma over the cycle, trapezoids on the points sorted by
// theta with the last joined to the first. Refuses a gap above max_gap rad.
void cycle_statistics(std::vector<IsfPoint>& points, double max_gap, double& dc, double& rms);

}  // namespace slarix::measure
