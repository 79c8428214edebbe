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

// The ring bench's own pick of the preset band and its vctrl at 800 MHz, from its one
// "ring preset: band B vctrl V" or "ring preset: none, REASON" line
struct PresetChoice {
  bool chosen;
  std::size_t band;
  double vctrl;
  std::string reason;
};
PresetChoice preset_choice(const std::string& log_text);

// The run's own supply, temperature and master threshold, from its one
// "ring operating point: vdd V celsius T threshold X" line
struct OperatingPoint {
  double vdd;
  double celsius;
  double threshold;
};
OperatingPoint operating_point(const std::string& log_text);

// Windows of the runs at the preset band, from every
// "ring supply window: band B vctrl V vdd S file F from T0 to T1" and
// "ring temperature window: band B vctrl V celsius T threshold X file F from T0 to T1" line
struct SupplyWindow {
  std::size_t band;
  double vctrl;
  double vdd;
  std::string file;
  double from;
  double to;
};
std::vector<SupplyWindow> supply_windows(const std::string& log_text);

struct TemperatureWindow {
  std::size_t band;
  double vctrl;
  double celsius;
  double threshold;
  std::string file;
  double from;
  double to;
};
std::vector<TemperatureWindow> temperature_windows(const std::string& log_text);

// Supply pushing in MHz/V between two runs, frequencies in MHz
double supply_pushing(double base_mhz, double base_vdd, double raised_mhz, double raised_vdd);

// Sinusoidal supply ripple in mV at the reference rate that alone makes a sideband of
// spur_dbc, from narrow-band FM: sideband = beta / 2 with beta = Kvdd A / f_ref
double spur_ripple_mv(double kvdd_mhz_per_v, double reference_mhz, double spur_dbc);

// The preset band at one temperature, in MHz at vctrl = 0.40 V and 1.30 V, with the
// master's threshold there
struct ReachPoint {
  double celsius;
  double low_mhz;
  double high_mhz;
  double threshold;
};

// Kelvin from start toward end_celsius over which the band keeps target between its
// two ends, interpolated linearly in each end's margin between the last point that
// keeps it and the first that does not. The whole distance when every point keeps
// it and the last is at end_celsius. Otherwise found is false and reason says why,
// as it does when the threshold does not move against the temperature (the models
// did not follow it).
struct Reach {
  bool found;
  double kelvin;
  std::string reason;
};
Reach temperature_reach(const ReachPoint& start, std::vector<ReachPoint> points, double end_celsius, double target_mhz);

}  // namespace slarix::measure
