// Bench fit arithmetic
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::measure {

// Times at which the trace crosses level in one direction, interpolated linearly. A rising
// crossing is a sample below the level followed by one at or above it, and a falling one the
// mirror of that. There is no hysteresis, so a trace that rings about the level gives an edge
// on every rise.
std::vector<double> crossings(const Trace& trace, double level, bool rising = true);

// First time in the list after moment, or a MeasureError naming what was wanted
double first_after(const std::vector<double>& times, double moment, const char* what);

// A point of a tuning curve
struct CurvePoint {
  double volts;
  double value;
};

// The parabola through three points, written about its middle point:
// value(v) = centre_value + gain (v - centre_v) + curvature (v - centre_v)^2
struct Parabola {
  double centre_v;
  double centre_value;
  double gain;
  double curvature;

  double at(double volts) const;
};

// The points may come in any order. Two points at the same voltage, or a value that does not
// rise with the voltage, are refused.
Parabola parabola_through(std::vector<CurvePoint> points);

// Slope of a table on the first segment whose upper voltage reaches level. The points must be
// in rising voltage, and a level above the last point is refused.
double slope_at(const std::vector<CurvePoint>& table, double level);

// Divider timing of the loop bench's fit deck at vmid. The ring period is the mean of the given
// periods of the clock from its first edge after `from`. Each delay is taken from that edge,
// modulo the period, to a divided edge, and the first count is the number of clock edges from
// the enable to the edge that launched the first divided edge.
struct FitDivider {
  double ring_period;
  double first_delay;
  double delay;
  long first_count;
  double ratio;
};
FitDivider fit_divider(const std::vector<double>& clock_edges, const std::vector<double>& divided_edges,
                       double enable_at, double from, std::size_t periods);

// Mean delay from each of the last `edges` source edges to the next buffered edge, counting a
// source edge only when a buffered edge follows it before the next source edge
double buffer_delay(const std::vector<double>& source_edges, const std::vector<double>& buffered_edges,
                    std::size_t edges);

// Frequency in each segment between band steps, from the rising edges of the ring. Segment k
// runs from starts[k] to starts[k + 1] (the last to stop). Edges within switch_delay after a step
// are dropped, then `skip` more, and the first segment drops start_skip more for the start from
// its unbalanced state instead of the switch delay. Each segment needs periods + 1 edges left.
struct SegmentRule {
  std::size_t skip;
  std::size_t start_skip;
  double switch_delay;
  std::size_t periods;
};
std::vector<double> segment_frequencies(const std::vector<double>& edges, const std::vector<double>& starts,
                                        double stop, const SegmentRule& rule);

// Time from start until the trace stays within tolerance of its mean over the window before
// stop, and that mean
struct Settling {
  double time;
  double final_value;
};
Settling settling_time(const Trace& trace, double start, double stop, double tolerance, double window);

// R, C1 and C2 of the loop filter from its admittance at vctrl and the ratio v(zero)/v(vctrl)
struct FilterValues {
  double r;
  double c1;
  double c2;
};
FilterValues filter_values(std::complex<double> admittance, std::complex<double> zero_ratio, double frequency);

// The -3 dB frequency of a low-pass response, interpolated on a log scale
double pole_from_response(const std::vector<double>& frequencies, const std::vector<double>& magnitudes);

// Phase error midway between the last sample inside the lock window and the first one outside
double window_edge(const std::vector<double>& offsets, const std::vector<bool>& inside);

// The model's lock window: the narrower side's edge plus the reset pulse
double lock_window(double lagging, double leading, double reset);

// Clock edges from the enable up to the one that launched the divided edge, and the delay from it
struct DividerTiming {
  std::size_t count;
  double delay;
};
DividerTiming divider_timing(const std::vector<double>& clock_edges, double enable_at, double divided,
                             double period);

}  // namespace slarix::measure
