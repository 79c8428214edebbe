// Ring, pump and filter equations
#include "loop/blocks.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace slarix::loop {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (x.size() == 1 || at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  const auto upper = std::upper_bound(x.begin(), x.end(), at);
  const std::size_t i = static_cast<std::size_t>(upper - x.begin());
  const double weight = (at - x[i - 1]) / (x[i] - x[i - 1]);
  return y[i - 1] + weight * (y[i] - y[i - 1]);
}

RingTable::RingTable(const Parameters& params) : voltages_(params.ring_vctrl) {
  // Fill unlisted bands with the period linear in the band word
  const auto& listed = params.ring_band_hz;
  for (int band = 0; band < band_count; ++band) {
    auto exact = listed.find(band);
    if (exact != listed.end()) {
      frequencies_[band] = exact->second;
      continue;
    }
    if (listed.size() < 2) continue;
    auto above = listed.upper_bound(band);
    auto below = above;
    if (above == listed.begin()) {
      ++above;
    } else if (above == listed.end()) {
      below = std::prev(above, 2);
      above = std::prev(above, 1);
    } else {
      below = std::prev(above);
    }
    const double span = above->first - below->first;
    std::vector<double> row(voltages_.size());
    for (std::size_t i = 0; i < voltages_.size(); ++i) {
      const double period_below = 1.0 / below->second[i];
      const double period_above = 1.0 / above->second[i];
      const double period = period_below + (period_above - period_below) * (band - below->first) / span;
      if (!(period > 0.0)) {
        throw ModelError("ring table: band " + std::to_string(band) + " extrapolates to a period of zero or less");
      }
      row[i] = 1.0 / period;
    }
    frequencies_[band] = row;
  }
}

const std::vector<double>& RingTable::row(int band) const {
  const auto& found = frequencies_.at(static_cast<std::size_t>(band));
  if (found.empty()) {
    throw ModelError("ring table: band " + std::to_string(band) + " is not listed, and one listed band gives no others");
  }
  return found;
}

double RingTable::frequency(int band, double vctrl) const { return interpolate(voltages_, row(band), vctrl); }

double RingTable::slope(int band, double vctrl) const {
  const auto& row = this->row(band);
  const auto segment = [&](std::size_t i) { return (row[i + 1] - row[i]) / (voltages_[i + 1] - voltages_[i]); };
  const std::size_t last = voltages_.size() - 1;
  if (vctrl < voltages_.front() || vctrl > voltages_.back()) return 0.0;
  for (std::size_t i = 0; i <= last; ++i) {
    if (vctrl == voltages_[i]) {
      if (i == 0) return segment(0);
      if (i == last) return segment(last - 1);
      return 0.5 * (segment(i - 1) + segment(i));
    }
  }
  const auto upper = std::upper_bound(voltages_.begin(), voltages_.end(), vctrl);
  return segment(static_cast<std::size_t>(upper - voltages_.begin()) - 1);
}

PumpTable::PumpTable(const Parameters& params)
    : voltages_(params.pump_vctrl), up_(params.pump_up), down_(params.pump_dn) {}

FilterState advance_filter(const FilterState& start, const FilterValues& filter, double current, double duration) {
  // Total charge ramps with the current, and the voltage across R decays to I R C1 / (C1 + C2)
  const double total = filter.c1 + filter.c2;
  const double tau = filter.r * filter.c1 * filter.c2 / total;
  const double charge = filter.c1 * start.c1 + filter.c2 * start.vctrl + current * duration;
  const double across_final = current * filter.r * filter.c1 / total;
  const double across = across_final + (start.vctrl - start.c1 - across_final) * std::exp(-duration / tau);

  FilterState end;
  end.vctrl = (charge + filter.c1 * across) / total;
  end.c1 = (charge - filter.c2 * across) / total;
  return end;
}

}  // namespace slarix::loop
