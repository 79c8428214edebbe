// Bench fit arithmetic
#include "measure/fit.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>

namespace slarix::measure {

namespace {

constexpr double pi = 3.141592653589793;

std::string nanoseconds(double seconds) {
  std::ostringstream text;
  text.precision(4);
  text << std::fixed << seconds * 1e9 << " ns";
  return text.str();
}

// The imaginary part of 1 / z by Smith's method, in the steps that Python's complex division
// takes, so that R stays equal to the last bit to the figure that the bench printed before
double inverse_imaginary(std::complex<double> z) {
  const double re = z.real();
  const double im = z.imag();
  if (std::abs(re) >= std::abs(im)) {
    const double ratio = im / re;
    const double denominator = re + im * ratio;
    return (0.0 - 1.0 * ratio) / denominator;
  }
  const double ratio = re / im;
  const double denominator = re * ratio + im;
  return (0.0 * ratio - 1.0) / denominator;
}

}  // namespace

std::vector<double> crossings(const Trace& trace, double level, bool rising) {
  const std::vector<double>& t = trace.time;
  const std::vector<double>& v = trace.value;
  std::vector<double> found;
  for (std::size_t k = 1; k < t.size(); ++k) {
    const double before = v[k - 1] - level;
    const double after = v[k] - level;
    if (rising ? (before < 0.0 && 0.0 <= after) : (before > 0.0 && 0.0 >= after)) {
      found.push_back(t[k - 1] + (t[k] - t[k - 1]) * before / (before - after));
    }
  }
  return found;
}

double first_after(const std::vector<double>& times, double moment, const char* what) {
  for (double time : times) {
    if (time > moment) return time;
  }
  throw MeasureError(std::string("no ") + what + " after " + nanoseconds(moment));
}

double Parabola::at(double volts) const {
  const double offset = volts - centre_v;
  return centre_value + gain * offset + curvature * offset * offset;
}

Parabola parabola_through(std::vector<CurvePoint> points) {
  if (points.size() != 3) throw MeasureError("a parabola needs exactly three points");
  std::sort(points.begin(), points.end(),
            [](const CurvePoint& a, const CurvePoint& b) { return a.volts < b.volts; });
  const CurvePoint& low = points[0];
  const CurvePoint& middle = points[1];
  const CurvePoint& high = points[2];
  if (!(low.volts < middle.volts && middle.volts < high.volts)) {
    throw MeasureError("two points of the parabola share one voltage");
  }
  if (!(low.value < middle.value && middle.value < high.value)) {
    throw MeasureError("the values do not rise with the voltage");
  }

  // Divided differences about the middle point
  const double below = (middle.value - low.value) / (middle.volts - low.volts);
  const double above = (high.value - middle.value) / (high.volts - middle.volts);
  const double curvature = (above - below) / (high.volts - low.volts);
  const double gain = below + curvature * (middle.volts - low.volts);
  return {middle.volts, middle.value, gain, curvature};
}

double slope_at(const std::vector<CurvePoint>& table, double level) {
  if (table.size() < 2) throw MeasureError("a slope needs at least two points");
  for (std::size_t k = 1; k < table.size(); ++k) {
    if (!(table[k].volts > table[k - 1].volts)) throw MeasureError("the table's voltages do not rise");
  }
  for (std::size_t k = 1; k < table.size(); ++k) {
    if (table[k].volts >= level) {
      return (table[k].value - table[k - 1].value) / (table[k].volts - table[k - 1].volts);
    }
  }
  std::ostringstream message;
  message << level << " V lies above the table";
  throw MeasureError(message.str());
}

FitDivider fit_divider(const std::vector<double>& clock_edges, const std::vector<double>& divided_edges,
                       double enable_at, double from, std::size_t periods) {
  if (periods < 1) throw MeasureError("the ring period needs at least one clock period");

  // Ring period from the clock edges after from
  std::vector<double> after;
  for (double edge : clock_edges) {
    if (edge > from) after.push_back(edge);
  }
  if (after.size() < periods + 1) {
    throw MeasureError("only " + std::to_string(after.size()) + " clock edges after " + nanoseconds(from) +
                       ", where " + std::to_string(periods + 1) + " were needed");
  }
  const double first = after[0];
  const double period = (after[periods] - first) / static_cast<double>(periods);

  // First two divided edges after the enable
  std::vector<double> divided;
  for (double edge : divided_edges) {
    if (edge > enable_at && divided.size() < 2) divided.push_back(edge);
  }
  if (divided.size() < 2) {
    throw MeasureError("only " + std::to_string(divided.size()) + " divided edges after the enable at " +
                       nanoseconds(enable_at) + ", where 2 were needed");
  }

  // Delays modulo the ring period, and the launching edge's count from the enable
  const double first_delay = divided[0] - first - period * std::floor((divided[0] - first) / period);
  const double delay = divided[1] - first - period * std::floor((divided[1] - first) / period);
  const double count = std::floor((divided[0] - first_delay - enable_at) / period) + 1.0;
  return {period, first_delay, delay, static_cast<long>(count), (divided[1] - divided[0]) / period};
}

double buffer_delay(const std::vector<double>& source_edges, const std::vector<double>& buffered_edges,
                    std::size_t edges) {
  std::vector<double> delays;
  for (std::size_t k = 0; k < source_edges.size(); ++k) {
    const double edge = source_edges[k];
    const double following =
        k + 1 < source_edges.size() ? source_edges[k + 1] : std::numeric_limits<double>::infinity();
    const auto response = std::upper_bound(buffered_edges.begin(), buffered_edges.end(), edge);
    if (response != buffered_edges.end() && *response < following) delays.push_back(*response - edge);
  }
  if (edges < 1 || delays.size() < edges) {
    throw MeasureError("only " + std::to_string(delays.size()) + " buffered edges, where " +
                       std::to_string(edges) + " were needed");
  }
  double sum = 0.0;
  for (std::size_t k = delays.size() - edges; k < delays.size(); ++k) sum += delays[k];
  return sum / static_cast<double>(edges);
}

std::vector<double> segment_frequencies(const std::vector<double>& edges, const std::vector<double>& starts,
                                        double stop, const SegmentRule& rule) {
  if (starts.empty()) throw MeasureError("no segments given");
  std::vector<double> found;
  for (std::size_t index = 0; index < starts.size(); ++index) {
    const double begin = starts[index] + (index == 0 ? 0.0 : rule.switch_delay);
    const double end = index + 1 < starts.size() ? starts[index + 1] : stop;
    const std::size_t skip = rule.skip + (index == 0 ? rule.start_skip : 0);

    // Keep the edges inside after the skipped ones
    std::vector<double> inside;
    for (double edge : edges) {
      if (begin < edge && edge <= end) inside.push_back(edge);
    }
    inside.erase(inside.begin(), inside.begin() + static_cast<long>(std::min(skip, inside.size())));
    if (inside.size() < rule.periods + 1) {
      throw MeasureError("only " + std::to_string(inside.size()) + " ring edges in the segment from " +
                         nanoseconds(starts[index]) + " to " + nanoseconds(end) + " after the first " +
                         std::to_string(skip) + ", where " + std::to_string(rule.periods + 1) + " were needed");
    }
    found.push_back(static_cast<double>(inside.size() - 1) / (inside.back() - inside.front()));
  }
  return found;
}

Settling settling_time(const Trace& trace, double start, double stop, double tolerance, double window) {
  const std::vector<double>& t = trace.time;
  const std::vector<double>& v = trace.value;
  if (t.empty() || t.front() > start || t.back() < stop) {
    throw MeasureError("the run does not cover " + nanoseconds(start) + " to " + nanoseconds(stop));
  }

  // Mean over the window before stop
  double sum = 0.0;
  std::size_t count = 0;
  for (std::size_t k = 0; k < t.size(); ++k) {
    if (stop - window <= t[k] && t[k] <= stop) {
      sum += v[k];
      ++count;
    }
  }
  if (count == 0) throw MeasureError("no samples in the final window");
  const double final_value = sum / static_cast<double>(count);
  if (final_value == 0.0) throw MeasureError(trace.name + " settles at zero");

  // Last sample outside the tolerance
  bool outside = false;
  double last_outside = 0.0;
  for (std::size_t k = 0; k < t.size(); ++k) {
    if (start <= t[k] && t[k] <= stop && std::abs(v[k] / final_value - 1.0) > tolerance) {
      outside = true;
      last_outside = t[k];
    }
  }
  if (!outside) return {0.0, final_value};
  if (last_outside >= stop - window) {
    std::ostringstream message;
    message << trace.name << " is still more than " << 100.0 * tolerance << " % from its final value within "
            << window * 1e9 << " ns of " << nanoseconds(stop);
    throw MeasureError(message.str());
  }
  return {*std::upper_bound(t.begin(), t.end(), last_outside) - start, final_value};
}

FilterValues filter_values(std::complex<double> admittance, std::complex<double> zero_ratio, double frequency) {
  const double omega = 2.0 * pi * frequency;
  if (zero_ratio.imag() == 0.0) {
    throw MeasureError("the zero node shows no phase shift, so R and C1 cannot be told apart");
  }
  // Y = jw C2 + jw C1 v(zero)/v(vctrl), with v(zero)/v(vctrl) = 1/(1 + jw R C1)
  const double c1 = -admittance.real() / (omega * zero_ratio.imag());
  const double c2 = admittance.imag() / omega - c1 * zero_ratio.real();
  const double r = c1 != 0.0 ? inverse_imaginary(zero_ratio) / (omega * c1) : 0.0;
  if (!(r > 0.0 && c1 > 0.0 && c2 > 0.0)) {
    std::ostringstream message;
    message << "the filter gave R = " << r << " ohm, C1 = " << c1 << " F and C2 = " << c2 << " F";
    throw MeasureError(message.str());
  }
  return {r, c1, c2};
}

double pole_from_response(const std::vector<double>& frequencies, const std::vector<double>& magnitudes) {
  if (frequencies.size() < 2 || magnitudes.size() != frequencies.size() || !(magnitudes[0] > 0.0)) {
    throw MeasureError("the response is empty or starts at zero");
  }
  const double level = magnitudes[0] / std::sqrt(2.0);
  for (std::size_t k = 1; k < frequencies.size(); ++k) {
    if (magnitudes[k] < level) {
      const double fraction = (magnitudes[k - 1] - level) / (magnitudes[k - 1] - magnitudes[k]);
      return frequencies[k - 1] * std::pow(frequencies[k] / frequencies[k - 1], fraction);
    }
  }
  std::ostringstream message;
  message << "the response stays within 3 dB up to " << frequencies.back() << " Hz";
  throw MeasureError(message.str());
}

double window_edge(const std::vector<double>& offsets, const std::vector<bool>& inside) {
  if (offsets.size() != inside.size() || offsets.empty()) throw MeasureError("no window samples, or unpaired ones");
  if (!inside.front()) throw MeasureError("inwin is already low at " + nanoseconds(offsets.front()) + " of phase error");
  const auto first_out = std::find(inside.begin(), inside.end(), false);
  if (first_out == inside.end()) {
    throw MeasureError("inwin is still high at " + nanoseconds(offsets.back()) + " of phase error");
  }
  if (std::find(first_out, inside.end(), true) != inside.end()) {
    throw MeasureError("inwin rises again beyond the window edge");
  }
  const std::size_t index = static_cast<std::size_t>(first_out - inside.begin());
  return (offsets[index - 1] + offsets[index]) / 2.0;
}

double lock_window(double lagging, double leading, double reset) { return std::min(lagging, leading) + reset; }

DividerTiming divider_timing(const std::vector<double>& clock_edges, double enable_at, double divided,
                             double period) {
  std::size_t count = 0;
  double launch = 0.0;
  for (double edge : clock_edges) {
    if (enable_at < edge && edge < divided) {
      ++count;
      launch = edge;
    }
  }
  if (count == 0) throw MeasureError("the divided edge came before any clock edge after the enable");
  const double delay = divided - launch;
  if (!(0.0 < delay && delay < period)) {
    std::ostringstream message;
    message << "divider delay of " << delay * 1e12 << " ps lies outside one clock period";
    throw MeasureError(message.str());
  }
  return {count, delay};
}

}  // namespace slarix::measure
