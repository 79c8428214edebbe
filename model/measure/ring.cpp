// Ring sweep figures
#include "measure/ring.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "measure/edges.hpp"

namespace slarix::measure {

std::vector<double> differential_edges(const Trace& plus, const Trace& minus, double hysteresis) {
  if (plus.time.size() != minus.time.size() || plus.time != minus.time) {
    throw MeasureError("traces " + plus.name + " and " + minus.name + " do not share one time base");
  }
  if (plus.value.size() != plus.time.size() || minus.value.size() != minus.time.size()) {
    throw MeasureError("trace values and times differ in length");
  }
  Trace difference{plus.name + "-" + minus.name, plus.time, plus.value};
  for (std::size_t i = 0; i < difference.value.size(); ++i) difference.value[i] -= minus.value[i];
  return rising_edges(difference, EdgeThreshold{0.0, hysteresis});
}

double differential_frequency(const Trace& plus, const Trace& minus, double hysteresis,
                              std::size_t skip, std::size_t min_periods) {
  const std::vector<double> edges = differential_edges(plus, minus, hysteresis);
  if (edges.size() < skip + min_periods + 1) {
    throw MeasureError(plus.name + " - " + minus.name + " has " + std::to_string(edges.size()) +
                       " rising crossings, fewer than the " + std::to_string(skip + min_periods + 1) +
                       " needed");
  }
  const double first = edges[skip];
  const double last = edges.back();
  const double periods = static_cast<double>(edges.size() - skip - 1);
  if (!(last > first)) throw MeasureError("crossing times do not increase");
  return periods / (last - first);
}

std::vector<double> differential_crossings(const Trace& plus, const Trace& minus, double hysteresis) {
  std::vector<double> crossings = differential_edges(plus, minus, hysteresis);
  const std::vector<double> falling = differential_edges(minus, plus, hysteresis);
  crossings.insert(crossings.end(), falling.begin(), falling.end());
  std::sort(crossings.begin(), crossings.end());
  return crossings;
}

std::vector<RingWindow> ring_windows(const std::string& log_text) {
  static const std::regex line(
      R"(^\s*ring window: band (\d+) point (\d+) file (\S+) from (\S+) to (\S+)\s*$)");
  std::vector<RingWindow> windows;
  std::istringstream lines(log_text);
  std::string text;
  while (std::getline(lines, text)) {
    if (text.find("ring window:") == std::string::npos) continue;
    std::smatch match;
    if (!std::regex_match(text, match, line)) throw MeasureError("unreadable window line '" + text + "'");
    auto time = [&](const std::string& field) {
      char* end = nullptr;
      const double value = std::strtod(field.c_str(), &end);
      if (*end != '\0' || !std::isfinite(value) || value < 0.0) {
        throw MeasureError("window time '" + field + "' is not a time");
      }
      return value;
    };
    RingWindow window{std::stoul(match[1].str()), std::stoul(match[2].str()), match[3].str(),
                      time(match[4].str()), time(match[5].str())};
    if (!(window.from < window.to)) throw MeasureError("window '" + text + "' does not run forwards");
    windows.push_back(window);
  }
  return windows;
}

WindowSpan window_span(const Trace& plus, const Trace& minus, double hysteresis, double from, double to) {
  if (!(from < to)) throw MeasureError("the window must run forwards");
  if (plus.time.empty() || from < plus.start() || to > plus.end()) {
    throw MeasureError("the waveform does not span the window");
  }
  std::vector<double> inside;
  for (double time : differential_crossings(plus, minus, hysteresis)) {
    if (time >= from && time <= to) inside.push_back(time);
  }
  if (inside.size() < 3 || inside.size() % 2 == 0) {
    throw MeasureError("the window holds " + std::to_string(inside.size()) +
                       " crossings, not an odd number of at least three");
  }
  const std::size_t periods = (inside.size() - 1) / 2;
  const double span = inside.back() - inside.front();
  if (!(span > 0.0)) throw MeasureError("crossing times do not increase");
  return {inside.front(), inside.back(), periods, static_cast<double>(periods) / span};
}

namespace {

void require_bands(const std::vector<BandTuning>& bands, std::size_t least) {
  if (bands.size() < least) {
    throw MeasureError("needs at least " + std::to_string(least) + " bands, got " + std::to_string(bands.size()));
  }
  for (std::size_t k = 0; k < bands.size(); ++k) {
    const BandTuning& band = bands[k];
    const bool finite = std::isfinite(band.low) && std::isfinite(band.mid) && std::isfinite(band.high);
    if (!finite || !(band.low > 0.0) || !(band.low <= band.mid && band.mid <= band.high)) {
      throw MeasureError("band " + std::to_string(k) + " does not rise with vctrl or holds a non-positive frequency");
    }
  }
}

}  // namespace

double lowest_frequency(const std::vector<BandTuning>& bands) {
  require_bands(bands, 1);
  double lowest = bands.front().low;
  for (const BandTuning& band : bands) lowest = std::min(lowest, band.low);
  return lowest;
}

double highest_frequency(const std::vector<BandTuning>& bands) {
  require_bands(bands, 1);
  double highest = bands.front().high;
  for (const BandTuning& band : bands) highest = std::max(highest, band.high);
  return highest;
}

double widest_gap(const std::vector<BandTuning>& bands, double from, double to) {
  require_bands(bands, 1);
  if (!(from < to)) throw MeasureError("the gap window must run upwards");

  // Walk up from the window's bottom through the reach of every band
  std::vector<BandTuning> sorted = bands;
  std::sort(sorted.begin(), sorted.end(), [](const BandTuning& a, const BandTuning& b) { return a.low < b.low; });
  double covered = from;
  double gap = 0.0;
  for (const BandTuning& band : sorted) {
    if (covered >= to) break;
    if (band.low > covered) {
      gap = std::max(gap, std::min(band.low, to) - covered);
    }
    covered = std::max(covered, band.high);
  }
  if (covered < to) gap = std::max(gap, to - covered);
  return gap;
}

TuningFigures band_tuning(const std::vector<BandTuning>& bands) {
  require_bands(bands, 2);
  const std::size_t count = bands.size();
  TuningFigures figures{INFINITY, 0, INFINITY, INFINITY};
  for (std::size_t k = 0; k < count; ++k) {
    const double above = k + 1 < count ? bands[k + 1].mid - bands[k].mid : bands[k].mid - bands[k - 1].mid;
    const double below = k > 0 ? bands[k].mid - bands[k - 1].mid : bands[k + 1].mid - bands[k].mid;
    if (!(above > 0.0) || !(below > 0.0)) {
      throw MeasureError("band " + std::to_string(k) + " is not faster than the band below it at vmid");
    }
    const double range = (bands[k].high - bands[k].low) / above;
    if (range < figures.least_range) {
      figures.least_range = range;
      figures.least_band = k;
    }
    figures.least_above = std::min(figures.least_above, (bands[k].high - bands[k].mid) / above);
    figures.least_below = std::min(figures.least_below, (bands[k].mid - bands[k].low) / below);
  }
  return figures;
}

std::size_t search_band(const std::vector<BandTuning>& bands, double target) {
  require_bands(bands, 1);
  if (!(target > 0.0)) throw MeasureError("the search target must be positive");
  std::size_t chosen = bands.size();
  for (std::size_t k = 0; k < bands.size(); ++k) {
    const double count = std::floor(64.0 * bands[k].mid / target);
    if (count <= 64.0) chosen = k;
  }
  if (chosen == bands.size()) throw MeasureError("every band counts fast at vmid");
  return chosen;
}

GainPoint gain_at(const BandTuning& band, double vlow, double vmid, double vhigh, double target) {
  if (!(vlow < vmid && vmid < vhigh)) throw MeasureError("the three control voltages must rise");
  if (!(band.low <= target && target <= band.high)) {
    throw MeasureError("the band does not reach the target inside the control window");
  }

  // Newton form of the parabola
  const double slope_low = (band.mid - band.low) / (vmid - vlow);
  const double slope_high = (band.high - band.mid) / (vhigh - vmid);
  const double curve = (slope_high - slope_low) / (vhigh - vlow);
  auto frequency = [&](double v) { return band.low + slope_low * (v - vlow) + curve * (v - vlow) * (v - vmid); };
  auto slope = [&](double v) { return slope_low + curve * ((v - vlow) + (v - vmid)); };

  // Bisect, since the parabola need not be monotonic outside the points
  double lower = vlow;
  double upper = vhigh;
  if (!(frequency(lower) <= target && frequency(upper) >= target)) {
    throw MeasureError("the fitted band does not rise through the target");
  }
  for (int i = 0; i < 200 && upper - lower > 1e-12; ++i) {
    const double middle = 0.5 * (lower + upper);
    if (frequency(middle) < target) {
      lower = middle;
    } else {
      upper = middle;
    }
  }
  const double vctrl = 0.5 * (lower + upper);
  return {vctrl, slope(vctrl)};
}

double average_between(const Trace& trace, double t0, double t1) {
  if (!(t0 < t1)) throw MeasureError("the averaging window must run forwards");
  if (trace.time.size() < 2 || t0 < trace.start() || t1 > trace.end()) {
    throw MeasureError("trace " + trace.name + " does not span the averaging window");
  }
  auto value_at = [&](double t) {
    const auto upper = std::lower_bound(trace.time.begin(), trace.time.end(), t);
    const std::size_t i = static_cast<std::size_t>(upper - trace.time.begin());
    if (i == 0) return trace.value.front();
    const double fraction = (t - trace.time[i - 1]) / (trace.time[i] - trace.time[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
  };
  double area = 0.0;
  double previous_time = t0;
  double previous_value = value_at(t0);
  for (std::size_t i = 0; i < trace.time.size(); ++i) {
    if (trace.time[i] <= t0) continue;
    if (trace.time[i] >= t1) break;
    area += 0.5 * (previous_value + trace.value[i]) * (trace.time[i] - previous_time);
    previous_time = trace.time[i];
    previous_value = trace.value[i];
  }
  area += 0.5 * (previous_value + value_at(t1)) * (t1 - previous_time);
  return area / (t1 - t0);
}

double tail_ratio(double ring_supply_current, double master_current, std::size_t cells) {
  if (cells == 0) throw MeasureError("the ring needs at least one cell");
  if (!(ring_supply_current < 0.0)) throw MeasureError("the ring supply does not source current");
  if (!(master_current > 0.0)) throw MeasureError("the master carries no drain current");
  return -ring_supply_current / static_cast<double>(cells) / master_current;
}

namespace {

double log_number(const std::string& field, const std::string& line) {
  char* end = nullptr;
  const double value = std::strtod(field.c_str(), &end);
  if (field.empty() || *end != '\0' || !std::isfinite(value)) {
    throw MeasureError("'" + field + "' in '" + line + "' is not a number");
  }
  return value;
}

// Every line that holds the label, each matched whole by the pattern
std::vector<std::smatch> log_lines(const std::string& log_text, const std::string& label, const std::regex& pattern,
                                   std::vector<std::string>& storage) {
  std::istringstream lines(log_text);
  std::string text;
  while (std::getline(lines, text)) {
    if (text.find(label) != std::string::npos) storage.push_back(text);
  }
  std::vector<std::smatch> matches;
  for (const std::string& line : storage) {
    std::smatch match;
    if (!std::regex_match(line, match, pattern)) throw MeasureError("unreadable line '" + line + "'");
    matches.push_back(match);
  }
  return matches;
}

void require_window(double from, double to, const std::string& line) {
  if (!(from >= 0.0 && from < to)) throw MeasureError("window '" + line + "' does not run forwards");
}

}  // namespace

PresetChoice preset_choice(const std::string& log_text) {
  static const std::regex pattern(R"(^\s*ring preset: (?:band (\d+) vctrl (\S+)|none, (.+?))\s*$)");
  std::vector<std::string> storage;
  const std::vector<std::smatch> matches = log_lines(log_text, "ring preset:", pattern, storage);
  if (matches.size() != 1) {
    throw MeasureError("the log holds " + std::to_string(matches.size()) + " preset lines, not one");
  }
  const std::smatch& match = matches.front();
  if (match[1].matched) {
    return {true, std::stoul(match[1].str()), log_number(match[2].str(), storage.front()), ""};
  }
  return {false, 0, 0.0, match[3].str()};
}

OperatingPoint operating_point(const std::string& log_text) {
  static const std::regex pattern(R"(^\s*ring operating point: vdd (\S+) celsius (\S+) threshold (\S+)\s*$)");
  std::vector<std::string> storage;
  const std::vector<std::smatch> matches = log_lines(log_text, "ring operating point:", pattern, storage);
  if (matches.size() != 1) {
    throw MeasureError("the log holds " + std::to_string(matches.size()) + " operating point lines, not one");
  }
  const std::smatch& match = matches.front();
  const std::string& line = storage.front();
  return {log_number(match[1].str(), line), log_number(match[2].str(), line), log_number(match[3].str(), line)};
}

std::vector<SupplyWindow> supply_windows(const std::string& log_text) {
  static const std::regex pattern(
      R"(^\s*ring supply window: band (\d+) vctrl (\S+) vdd (\S+) file (\S+) from (\S+) to (\S+)\s*$)");
  std::vector<std::string> storage;
  const std::vector<std::smatch> matches = log_lines(log_text, "ring supply window:", pattern, storage);
  std::vector<SupplyWindow> windows;
  for (std::size_t i = 0; i < matches.size(); ++i) {
    const std::smatch& match = matches[i];
    const std::string& line = storage[i];
    SupplyWindow window{std::stoul(match[1].str()), log_number(match[2].str(), line), log_number(match[3].str(), line),
                        match[4].str(), log_number(match[5].str(), line), log_number(match[6].str(), line)};
    require_window(window.from, window.to, line);
    windows.push_back(window);
  }
  return windows;
}

std::vector<TemperatureWindow> temperature_windows(const std::string& log_text) {
  static const std::regex pattern(
      R"(^\s*ring temperature window: band (\d+) vctrl (\S+) celsius (\S+) threshold (\S+) file (\S+) from (\S+) to (\S+)\s*$)");
  std::vector<std::string> storage;
  const std::vector<std::smatch> matches = log_lines(log_text, "ring temperature window:", pattern, storage);
  std::vector<TemperatureWindow> windows;
  for (std::size_t i = 0; i < matches.size(); ++i) {
    const std::smatch& match = matches[i];
    const std::string& line = storage[i];
    TemperatureWindow window{std::stoul(match[1].str()),         log_number(match[2].str(), line),
                             log_number(match[3].str(), line),   log_number(match[4].str(), line),
                             match[5].str(),                     log_number(match[6].str(), line),
                             log_number(match[7].str(), line)};
    require_window(window.from, window.to, line);
    windows.push_back(window);
  }
  return windows;
}

double supply_pushing(double base_mhz, double base_vdd, double raised_mhz, double raised_vdd) {
  if (!(base_mhz > 0.0) || !(raised_mhz > 0.0) || !std::isfinite(base_mhz) || !std::isfinite(raised_mhz)) {
    throw MeasureError("supply pushing needs two positive frequencies");
  }
  if (!(raised_vdd > base_vdd) || !std::isfinite(raised_vdd) || !(base_vdd > 0.0)) {
    throw MeasureError("supply pushing needs a raised supply above the run's own");
  }
  return (raised_mhz - base_mhz) / (raised_vdd - base_vdd);
}

double spur_ripple_mv(double kvdd_mhz_per_v, double reference_mhz, double spur_dbc) {
  if (!std::isfinite(kvdd_mhz_per_v) || kvdd_mhz_per_v == 0.0) {
    throw MeasureError("the ripple for a spur needs a supply pushing other than zero");
  }
  if (!(reference_mhz > 0.0) || !(spur_dbc < 0.0)) {
    throw MeasureError("the ripple for a spur needs a positive reference rate and a spur below the carrier");
  }
  const double beta = 2.0 * std::pow(10.0, spur_dbc / 20.0);
  return beta * reference_mhz / std::abs(kvdd_mhz_per_v) * 1e3;
}

Reach temperature_reach(const ReachPoint& start, std::vector<ReachPoint> points, double end_celsius,
                        double target_mhz) {
  auto check_point = [](const ReachPoint& point) {
    const bool finite = std::isfinite(point.celsius) && std::isfinite(point.low_mhz) && std::isfinite(point.high_mhz) &&
                        std::isfinite(point.threshold);
    if (!finite || !(point.low_mhz > 0.0) || !(point.high_mhz > 0.0)) {
      throw MeasureError("a temperature point holds a non-positive or non-finite value");
    }
  };
  check_point(start);
  for (const ReachPoint& point : points) check_point(point);
  if (!(target_mhz > 0.0)) throw MeasureError("the reach target must be positive");
  if (!(start.low_mhz <= target_mhz && target_mhz <= start.high_mhz)) {
    throw MeasureError("the band does not reach the target at the run's own temperature");
  }
  const double sign = end_celsius > start.celsius ? 1.0 : -1.0;
  const double whole = std::abs(end_celsius - start.celsius);
  if (!(whole > 0.0)) throw MeasureError("the reach needs an end of the range away from the run's temperature");

  // Order the points by distance, all on the way toward the end
  auto distance = [&](const ReachPoint& point) { return sign * (point.celsius - start.celsius); };
  for (const ReachPoint& point : points) {
    if (!(distance(point) > 0.0) || distance(point) > whole + 1e-6) {
      throw MeasureError("a temperature point at " + std::to_string(point.celsius) +
                         " C lies outside the way toward " + std::to_string(end_celsius) + " C");
    }
  }
  std::sort(points.begin(), points.end(),
            [&](const ReachPoint& a, const ReachPoint& b) { return distance(a) < distance(b); });
  for (std::size_t i = 1; i < points.size(); ++i) {
    if (!(distance(points[i]) > distance(points[i - 1]))) throw MeasureError("two temperature points coincide");
  }
  if (points.empty()) return {false, 0.0, "no temperature point was run toward " + std::to_string(end_celsius) + " C"};

  // An nfet's threshold falls as it warms, so a threshold that does not shows models left at one temperature
  const ReachPoint* previous = &start;
  for (const ReachPoint& point : points) {
    if (!((point.threshold - previous->threshold) * sign < 0.0)) {
      return {false, 0.0, "the master's threshold did not move against the temperature, so the models did not follow it"};
    }
    previous = &point;
  }

  // Walk out to the first point whose ends no longer straddle the target
  previous = &start;
  for (const ReachPoint& point : points) {
    const double low_margin = target_mhz - point.low_mhz;
    const double high_margin = point.high_mhz - target_mhz;
    if (low_margin >= 0.0 && high_margin >= 0.0) {
      previous = &point;
      continue;
    }
    const double near = distance(*previous);
    const double span = distance(point) - near;
    double reach = INFINITY;
    if (low_margin < 0.0) {
      const double before = target_mhz - previous->low_mhz;
      reach = std::min(reach, near + span * before / (before - low_margin));
    }
    if (high_margin < 0.0) {
      const double before = previous->high_mhz - target_mhz;
      reach = std::min(reach, near + span * before / (before - high_margin));
    }
    return {true, reach, ""};
  }
  if (distance(points.back()) < whole - 1e-3) {
    char text[160];
    std::snprintf(text, sizeof text, "the points stop at %.2f C, short of %.0f C", points.back().celsius, end_celsius);
    return {false, 0.0, text};
  }
  return {true, whole, ""};
}

}  // namespace slarix::measure
