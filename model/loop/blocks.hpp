// Ring, pump and filter equations
#pragma once

#include <array>
#include <vector>

#include "loop/params.hpp"

namespace slarix::loop {

// Piecewise-linear table that holds its end values
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

class RingTable {
 public:
  explicit RingTable(const Parameters& params);

  // Output frequency of a band at a control voltage, Hz
  double frequency(int band, double vctrl) const;

  // Slope of the table, Hz/V, the mean of the two segments at a table voltage
  double slope(int band, double vctrl) const;

 private:
  const std::vector<double>& row(int band) const;

  std::vector<double> voltages_;
  std::array<std::vector<double>, band_count> frequencies_;
};

class PumpTable {
 public:
  explicit PumpTable(const Parameters& params);

  double up(double vctrl) const { return interpolate(voltages_, up_, vctrl); }
  double down(double vctrl) const { return interpolate(voltages_, down_, vctrl); }

 private:
  std::vector<double> voltages_;
  std::vector<double> up_;
  std::vector<double> down_;
};

// Filter node voltages: vctrl across C2, and the node between R and C1
struct FilterState {
  double vctrl = 0.0;
  double c1 = 0.0;
};

struct FilterValues {
  double r = 0.0;
  double c1 = 0.0;
  double c2 = 0.0;
};

// Exact state after `duration` with a constant current into vctrl
FilterState advance_filter(const FilterState& start, const FilterValues& filter, double current, double duration);

}  // namespace slarix::loop
