// Ring sweep figures
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

// Frequencies of one band in MHz at vctrl = 0.40 V, vmid and 1.30 V
struct BandTuning {
  double low;
  double mid;
  double high;
};

// Times at which plus - minus rises through zero. An edge counts only after the
// difference has been below -hysteresis since the previous one.
std::vector<double> differential_edges(const Trace& plus, const Trace& minus, double hysteresis);

// Frequency in Hz over the rising differential edges after the first skip, which
// must leave at least min_periods whole periods
double differential_frequency(const Trace& plus, const Trace& minus, double hysteresis,
                              std::size_t skip, std::size_t min_periods);

// Times at which plus - minus crosses zero in either direction, in order. A crossing
// counts only after the difference has passed the hysteresis on the other side.
std::vector<double> differential_crossings(const Trace& plus, const Trace& minus, double hysteresis);

// One band's measuring window, as the ring bench's log names it
struct RingWindow {
  std::size_t band;
  std::size_t point;
  std::string file;
  double from;
  double to;
};

// Every "ring window: band B point P file F from T0 to T1" line of a log
std::vector<RingWindow> ring_windows(const std::string& log_text);

// The crossings of plus - minus inside from..to, which must be an odd number, at
// least three, so that they span whole periods
struct WindowSpan {
  double first;
  double last;
  std::size_t periods;
  double frequency;  // Hz
};
WindowSpan window_span(const Trace& plus, const Trace& minus, double hysteresis, double from, double to);

// Lowest and highest frequency that any band reaches in the window
double lowest_frequency(const std::vector<BandTuning>& bands);
double highest_frequency(const std::vector<BandTuning>& bands);

// Widest stretch of from..to that no band's low..high covers
double widest_gap(const std::vector<BandTuning>& bands, double from, double to);

// Reach of every band in steps to its neighbours at vmid. The step above band k
// is mid[k + 1] - mid[k], and band 31 uses its step below. Steps must be positive.
struct TuningFigures {
  double least_range;       // (high - low) / step above
  std::size_t least_band;   // band with the least range
  double least_above;       // (high - mid) / step above
  double least_below;       // (mid - low) / step below
};
TuningFigures band_tuning(const std::vector<BandTuning>& bands);

// Highest band whose count at vmid, floor(64 f / target), is not above 64
std::size_t search_band(const std::vector<BandTuning>& bands, double target);

// Parabola through the three points of a band: the vctrl at which it reaches
// target and its slope there in MHz/V
struct GainPoint {
  double vctrl;
  double mhz_per_v;
};
GainPoint gain_at(const BandTuning& band, double vlow, double vmid, double vhigh, double target);

// Time average of a trace from t0 to t1, trapezoidal
double average_between(const Trace& trace, double t0, double t1);

// Tail current of one cell against the master's, from the ring supply current
// (negative while the supply sources it) and the master's drain current
double tail_ratio(double ring_supply_current, double master_current, std::size_t cells);

}  // namespace slarix::measure
