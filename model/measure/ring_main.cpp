// Ring sweep tool
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure/options.hpp"
#include "measure/ring.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text = "usage: slarix-ring --vdd V --log FILE DIR\n";

// Sweep layout of benches/ring.sp: point 0 at 0.40 V, 1 at vmid, 2 at 1.30 V
constexpr std::size_t band_count = 32;
constexpr std::size_t point_count = 3;
constexpr std::size_t cell_count = 4;
constexpr double vctrl_low = 0.40;
constexpr double vctrl_high = 1.30;
constexpr double vmid_share = 0.47;
constexpr double target_mhz = 800.0;
constexpr double gap_from_mhz = 500.0;
constexpr double gap_to_mhz = 800.0;
constexpr double hysteresis = 0.1;
constexpr double reference_mhz = 50.0;
constexpr double spur_dbc = -30.0;
constexpr double coldest_celsius = -40.0;
constexpr double hottest_celsius = 125.0;
constexpr double vctrl_agreement = 2e-3;

constexpr const char* master_current = "@m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]";
constexpr const char* ring_current = "i(vring)";
constexpr const char* tail_node = "v(xring.xcell0.tail)";

struct Options {
  std::optional<double> vdd;
  std::string log;
  std::string folder;
};

Options parse(int argc, char** argv) {
  Options options;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    if (line.is("--vdd")) {
      options.vdd = line.positive();
    } else if (line.is("--log")) {
      options.log = line.value();
    } else {
      line.operand(options.folder, "one folder only");
    }
  }
  if (!options.vdd) throw UsageError("--vdd is required");
  if (options.log.empty()) throw UsageError("--log is required, it names the measuring windows");
  if (options.folder.empty()) throw UsageError("the sweep folder is required");
  return options;
}

std::string read_text(const std::string& path) {
  std::ifstream stream(path);
  if (!stream) throw MeasureError("cannot open the ngspice log " + path);
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

// Waveform files, each read once
class Waveforms {
 public:
  explicit Waveforms(std::string folder) : folder_(std::move(folder)) {}

  const WaveformFile& file(const std::string& name) {
    if (name.find('/') != std::string::npos) throw MeasureError("window file " + name + " is not in the sweep folder");
    auto found = files_.find(name);
    if (found == files_.end()) {
      found = files_.emplace(name, WaveformFile::read(folder_ + "/" + name, Layout::SingleScale)).first;
    }
    return found->second;
  }

 private:
  std::string folder_;
  std::map<std::string, WaveformFile> files_;
};

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

int run(const Options& options) {
  const double vmid = vmid_share * *options.vdd;

  // Read the log's lines before any figure is printed
  const std::string log_text = read_text(options.log);
  const OperatingPoint own = operating_point(log_text);
  const PresetChoice deck = preset_choice(log_text);
  const std::vector<SupplyWindow> supply = supply_windows(log_text);
  const std::vector<TemperatureWindow> temperature = temperature_windows(log_text);

  // Take one window for every band and point
  std::vector<std::optional<RingWindow>> windows(band_count * point_count);
  for (const RingWindow& window : ring_windows(log_text)) {
    if (window.band >= band_count || window.point >= point_count) {
      throw MeasureError("window for band " + std::to_string(window.band) + " point " +
                         std::to_string(window.point) + " is outside the sweep");
    }
    std::optional<RingWindow>& slot = windows[window.band * point_count + window.point];
    if (slot) {
      throw MeasureError("two windows for band " + std::to_string(window.band) + " point " +
                         std::to_string(window.point));
    }
    slot = window;
  }

  // Measure every window
  Waveforms waveforms(options.folder);
  auto span_of = [&](std::size_t band, std::size_t point) {
    const std::optional<RingWindow>& window = windows[band * point_count + point];
    if (!window) {
      throw MeasureError("the log names no window for band " + std::to_string(band) + " point " +
                         std::to_string(point));
    }
    const WaveformFile& file = waveforms.file(window->file);
    return std::make_pair(window_span(file.trace("v(p0)"), file.trace("v(p4)"), hysteresis, window->from, window->to),
                          &file);
  };
  std::vector<BandTuning> bands(band_count);
  for (std::size_t band = 0; band < band_count; ++band) {
    double frequency[point_count];
    for (std::size_t point = 0; point < point_count; ++point) frequency[point] = span_of(band, point).first.frequency / 1e6;
    bands[band] = {frequency[0], frequency[1], frequency[2]};
    std::printf("slarix-ring: band %zu at 0.40 V, %.3f V and 1.30 V: %.2f %.2f %.2f MHz\n", band, vmid,
                frequency[0], frequency[1], frequency[2]);
  }

  // Range, gaps and tuning
  const TuningFigures tuning = band_tuning(bands);
  print("f_low_mhz", lowest_frequency(bands));
  print("f_high_mhz", highest_frequency(bands));
  print("gap_mhz", widest_gap(bands, gap_from_mhz, gap_to_mhz));
  print("tuning_steps", tuning.least_range);
  print("tuning_least_band", static_cast<double>(tuning.least_band));
  print("reach_above_steps", tuning.least_above);
  print("reach_below_steps", tuning.least_below);
  print("band0_vmid_mhz", bands.front().mid);
  print("band31_vmid_mhz", bands.back().mid);

  // Band that the search picks for 800 MHz, and its gain there
  const std::size_t preset = search_band(bands, target_mhz);
  print("preset_band", static_cast<double>(preset));
  const BandTuning& chosen = bands[preset];
  std::optional<GainPoint> gain;
  if (chosen.low <= target_mhz && target_mhz <= chosen.high) {
    gain = gain_at(chosen, vctrl_low, vmid, vctrl_high, target_mhz);
    print("preset_vctrl_v", gain->vctrl);
    print("kvco_mhz_per_v", gain->mhz_per_v);
  } else {
    std::printf("slarix-ring: band %zu does not reach 800 MHz inside the control window, so preset_vctrl_v and "
                "kvco_mhz_per_v are not printed\n", preset);
  }

  // Tail against master at band 31, vmid and 1.30 V, over the window's whole periods
  const char* labels[2] = {"vmid", "1v30"};
  for (std::size_t point = 1; point <= 2; ++point) {
    const auto [span, file] = span_of(band_count - 1, point);
    const double ring = average_between(file->trace(ring_current), span.first, span.last);
    const double master = average_between(file->trace(master_current), span.first, span.last);
    const double tail = average_between(file->trace(tail_node), span.first, span.last);
    print(std::string("tail_ratio_") + labels[point - 1], tail_ratio(ring, master, cell_count));
    print(std::string("tail_node_") + labels[point - 1] + "_v", tail);
    print(std::string("master_current_") + labels[point - 1] + "_ua", master * 1e6);
  }

  // Use the deck's supply and temperature runs only at the tool's own preset
  std::vector<std::string> reach_names;
  if (own.celsius > coldest_celsius + 0.5) reach_names.push_back("reach_cooling_k");
  if (own.celsius < hottest_celsius - 0.5) reach_names.push_back("reach_warming_k");
  auto not_printed = [&](const std::string& names, const std::string& reason) {
    std::printf("slarix-ring: %s not printed, because %s\n", names.c_str(), reason.c_str());
  };
  std::string all_names = "kvdd_mhz_per_v, ripple_30dbc_mv";
  for (const std::string& name : reach_names) all_names += ", " + name;
  char detail[240];
  if (!gain) {
    std::snprintf(detail, sizeof detail, "band %zu does not reach 800 MHz inside the control window", preset);
    not_printed(all_names + " are", detail);
    return 0;
  }
  if (!deck.chosen) {
    not_printed(all_names + " are", "the deck chose no preset band (" + deck.reason + ")");
    return 0;
  }
  if (deck.band != preset || std::abs(deck.vctrl - gain->vctrl) > vctrl_agreement) {
    std::snprintf(detail, sizeof detail, "the deck ran band %zu at %.4f V where the waveforms give band %zu at %.4f V",
                  deck.band, deck.vctrl, preset, gain->vctrl);
    not_printed(all_names + " are", detail);
    return 0;
  }
  auto frequency_of = [&](const std::string& name, double from, double to) {
    const WaveformFile& file = waveforms.file(name);
    return window_span(file.trace("v(p0)"), file.trace("v(p4)"), hysteresis, from, to).frequency / 1e6;
  };

  // Supply pushing from the run's supply and the raised one
  std::optional<double> base_mhz;
  std::optional<std::pair<double, double>> raised;
  for (const SupplyWindow& window : supply) {
    if (window.band != preset || std::abs(window.vctrl - deck.vctrl) > 1e-5) {
      throw MeasureError("a supply window is not at the preset band and vctrl");
    }
    const bool own_supply = std::abs(window.vdd - *options.vdd) < 1e-6;
    if ((own_supply && base_mhz) || (!own_supply && raised)) throw MeasureError("two supply windows at one supply");
    const double mhz = frequency_of(window.file, window.from, window.to);
    std::printf("slarix-ring: band %zu at %.4f V from a %.3f V supply: %.3f MHz\n", preset, window.vctrl, window.vdd,
                mhz);
    if (own_supply) {
      base_mhz = mhz;
    } else {
      raised = std::make_pair(window.vdd, mhz);
    }
  }
  if (base_mhz && raised) {
    const double kvdd = supply_pushing(*base_mhz, *options.vdd, raised->second, raised->first);
    print("kvdd_mhz_per_v", kvdd);
    if (kvdd == 0.0) {
      not_printed("ripple_30dbc_mv is", "the supply moved no frequency");
    } else {
      print("ripple_30dbc_mv", spur_ripple_mv(kvdd, reference_mhz, spur_dbc));
    }
  } else {
    not_printed("kvdd_mhz_per_v, ripple_30dbc_mv are",
                std::string("the log names no supply window ") + (base_mhz ? "above the run's supply" : "at the run's supply") +
                    " (a run that did not settle)");
  }

  // Temperature reach toward each end that is not the run's own
  for (const TemperatureWindow& window : temperature) {
    if (window.band != preset) throw MeasureError("a temperature window is not at the preset band");
    const bool at_end = std::abs(window.vctrl - vctrl_low) < 1e-6 || std::abs(window.vctrl - vctrl_high) < 1e-6;
    if (!at_end) throw MeasureError("a temperature window is not at vctrl = 0.40 V or 1.30 V");
  }
  const ReachPoint start{own.celsius, chosen.low, chosen.high, own.threshold};
  for (const std::string& name : reach_names) {
    const double end = name == "reach_cooling_k" ? coldest_celsius : hottest_celsius;
    const double sign = end > own.celsius ? 1.0 : -1.0;

    // Pair the two ends at each temperature on this side
    std::map<double, std::pair<std::optional<double>, std::optional<double>>> ends;
    std::map<double, double> thresholds;
    for (const TemperatureWindow& window : temperature) {
      if (!((window.celsius - own.celsius) * sign > 0.0)) continue;
      auto& slot = ends[window.celsius];
      const bool low = std::abs(window.vctrl - vctrl_low) < 1e-6;
      std::optional<double>& value = low ? slot.first : slot.second;
      if (value) throw MeasureError("two temperature windows at one temperature and vctrl");
      value = frequency_of(window.file, window.from, window.to);
      thresholds[window.celsius] = window.threshold;
    }
    std::vector<ReachPoint> points;
    std::string incomplete;
    double incomplete_kelvin = INFINITY;
    for (const auto& [celsius, pair] : ends) {
      if (!pair.first || !pair.second) {
        const double kelvin = std::abs(celsius - own.celsius);
        if (kelvin < incomplete_kelvin) {
          std::snprintf(detail, sizeof detail, "the run at %.2f C has no window at %s (a run that did not settle)",
                        celsius, pair.first ? "1.30 V" : "0.40 V");
          incomplete = detail;
          incomplete_kelvin = kelvin;
        }
        continue;
      }
      std::printf("slarix-ring: band %zu at %.2f C, 0.40 V and 1.30 V: %.2f %.2f MHz\n", preset, celsius, *pair.first,
                  *pair.second);
      points.push_back({celsius, *pair.first, *pair.second, thresholds[celsius]});
    }
    const Reach reach = temperature_reach(start, points, end, target_mhz);
    if (reach.found && reach.kelvin < incomplete_kelvin) {
      print(name, reach.kelvin);
    } else {
      not_printed(name + " is", incomplete.empty() ? reach.reason : incomplete);
    }
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-ring", usage_text, [&] { return run(parse(argc, argv)); }, "FAILED");
}
