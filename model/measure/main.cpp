// Loop measurement tool
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "measure/agreement.hpp"
#include "measure/edges.hpp"
#include "measure/offsets.hpp"
#include "measure/options.hpp"
#include "measure/power.hpp"
#include "measure/segment.hpp"
#include "measure/spur.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text =
    "usage: slarix-measure --vdd V --ref VEC [--div VEC] [--clock VEC | --clock-events FILE]\n"
    "                      [--supply NAME:VVEC:IVEC]... [--sense NAME:VVEC:IVEC]...\n"
    "                      [--cycles K] [--spur-cycles M | --spur-window T0:T1] [--hysteresis V]\n"
    "                      [--power-window T0:T1]\n"
    "                      [--settle-cycles K [--settle-tolerance-ps T]]\n"
    "                      [--segment-from T --control VEC [--expect-ratio N] [--min-step-ps S]\n"
    "                       [--response-out FILE] [--model-response FILE --step-ps S]]\n"
    "                      [--layout pairs|single | --singlescale] FILE\n";

struct Supply {
  std::string name;
  std::string voltage;
  std::string current;
  CurrentSense sense;
};

struct Options {
  std::string file;
  std::optional<double> vdd;
  std::optional<double> hysteresis;
  std::string reference;
  std::string divided;
  std::string clock;
  std::string clock_events;
  std::vector<Supply> supplies;
  std::size_t cycles = 20;
  std::optional<std::size_t> spur_cycles;
  std::optional<std::pair<double, double>> spur_window;
  std::optional<std::size_t> settle_cycles;
  std::optional<double> settle_tolerance_ps;
  std::optional<std::pair<double, double>> power_window;
  std::optional<double> segment_from;
  std::string control;
  std::optional<std::size_t> expect_ratio;
  std::optional<double> min_step_ps;
  std::string response_out;
  std::string model_response;
  std::optional<double> step_ps;
  std::optional<Layout> layout;
};

std::pair<double, double> parse_window(const std::string& option, const std::string& text) {
  const std::size_t colon = text.find(':');
  if (colon == std::string::npos || text.find(':', colon + 1) != std::string::npos) {
    throw UsageError(option + " needs T0:T1, not '" + text + "'");
  }
  const double start = parse_number(option, text.substr(0, colon));
  const double end = parse_number(option, text.substr(colon + 1));
  if (!(start < end)) throw UsageError(option + " needs T0 before T1, not '" + text + "'");
  return {start, end};
}

Supply parse_supply(const std::string& option, const std::string& text, CurrentSense sense) {
  const std::size_t first = text.find(':');
  const std::size_t second = first == std::string::npos ? first : text.find(':', first + 1);
  if (second == std::string::npos || text.find(':', second + 1) != std::string::npos) {
    throw UsageError(option + " needs NAME:VVEC:IVEC, not '" + text + "'");
  }
  Supply supply{text.substr(0, first), text.substr(first + 1, second - first - 1),
                text.substr(second + 1), sense};
  if (supply.name.empty() || supply.voltage.empty() || supply.current.empty()) {
    throw UsageError(option + " needs NAME:VVEC:IVEC, not '" + text + "'");
  }
  for (unsigned char c : supply.name) {
    if (!std::isalnum(c) && c != '_') {
      throw UsageError("supply name '" + supply.name + "' may hold only letters, digits and _");
    }
  }
  return supply;
}

Options parse_options(int argc, char** argv) {
  Options options;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    if (line.is("--vdd")) {
      options.vdd = line.number();
    } else if (line.is("--hysteresis")) {
      options.hysteresis = line.number();
    } else if (line.is("--ref")) {
      options.reference = line.value();
    } else if (line.is("--div")) {
      options.divided = line.value();
    } else if (line.is("--clock")) {
      options.clock = line.value();
    } else if (line.is("--clock-events")) {
      options.clock_events = line.value();
    } else if (line.is("--supply")) {
      options.supplies.push_back(parse_supply(line.word(), line.value(), CurrentSense::SupplySource));
    } else if (line.is("--sense")) {
      options.supplies.push_back(parse_supply(line.word(), line.value(), CurrentSense::IntoBlock));
    } else if (line.is("--cycles")) {
      options.cycles = line.count();
    } else if (line.is("--spur-cycles")) {
      options.spur_cycles = line.count();
    } else if (line.is("--spur-window")) {
      options.spur_window = parse_window(line.word(), line.value());
    } else if (line.is("--settle-cycles")) {
      options.settle_cycles = line.count();
    } else if (line.is("--settle-tolerance-ps")) {
      options.settle_tolerance_ps = line.positive();
    } else if (line.is("--power-window")) {
      options.power_window = parse_window(line.word(), line.value());
    } else if (line.is("--segment-from")) {
      options.segment_from = line.number();
    } else if (line.is("--control")) {
      options.control = line.value();
    } else if (line.is("--expect-ratio")) {
      options.expect_ratio = line.count();
    } else if (line.is("--min-step-ps")) {
      options.min_step_ps = line.positive();
    } else if (line.is("--response-out")) {
      options.response_out = line.value();
    } else if (line.is("--model-response")) {
      options.model_response = line.value();
    } else if (line.is("--step-ps")) {
      options.step_ps = line.number();
    } else if (line.is("--singlescale")) {
      options.layout = Layout::SingleScale;
    } else if (line.is("--layout")) {
      options.layout = line.layout();
    } else {
      line.operand(options.file, "more than one waveform file given");
    }
  }

  // Check what was asked
  if (options.file.empty()) throw UsageError("no waveform file given");
  if (!options.vdd) throw UsageError("--vdd is required (edges are taken at vdd/2)");
  if (options.reference.empty()) throw UsageError("--ref is required");
  if (!options.clock.empty() && !options.clock_events.empty()) {
    throw UsageError("give --clock or --clock-events, not both");
  }
  const bool clock = !options.clock.empty() || !options.clock_events.empty();
  if (options.divided.empty() && !clock && options.supplies.empty()) {
    throw UsageError("nothing to measure: give --div, --clock, --clock-events, --supply or --sense");
  }
  if (options.settle_cycles && options.divided.empty()) throw UsageError("--settle-cycles needs --div");
  if (options.settle_tolerance_ps && !options.settle_cycles) {
    throw UsageError("--settle-tolerance-ps needs --settle-cycles");
  }
  if (options.spur_cycles && options.spur_window) {
    throw UsageError("give --spur-cycles or --spur-window, not both");
  }
  if ((options.spur_cycles || options.spur_window) && !clock) {
    throw UsageError(std::string(options.spur_window ? "--spur-window" : "--spur-cycles") +
                     " needs --clock or --clock-events");
  }
  if (options.power_window && options.supplies.empty()) {
    throw UsageError("--power-window needs --supply or --sense");
  }
  if (options.segment_from && (options.divided.empty() || !clock || options.control.empty())) {
    throw UsageError("--segment-from needs --div, --clock and --control");
  }
  if (!options.segment_from) {
    if (!options.control.empty()) throw UsageError("--control needs --segment-from");
    if (options.expect_ratio) throw UsageError("--expect-ratio needs --segment-from");
    if (options.min_step_ps) throw UsageError("--min-step-ps needs --segment-from");
    if (!options.response_out.empty()) throw UsageError("--response-out needs --segment-from");
    if (!options.model_response.empty()) throw UsageError("--model-response needs --segment-from");
  }
  if (options.model_response.empty() != !options.step_ps) {
    throw UsageError("--model-response and --step-ps go together");
  }
  std::set<std::string> names;
  for (const Supply& supply : options.supplies) {
    if (!names.insert(supply.name).second) {
      throw UsageError("supply name '" + supply.name + "' is given twice");
    }
  }
  return options;
}

void print_figure(const std::string& name, double value) {
  if (!std::isfinite(value)) throw MeasureError(name + " is not finite");
  std::printf("%s = %.6g\n", name.c_str(), value);
}

void write_response(const std::string& path, const std::vector<double>& offsets) {
  std::FILE* output = std::fopen(path.c_str(), "w");
  if (!output) throw MeasureError("cannot write " + path);
  std::fprintf(output, "# cycle  divided less reference edge, seconds\n");
  for (std::size_t k = 0; k < offsets.size(); ++k) std::fprintf(output, "%zu %.6e\n", k, offsets[k]);
  if (std::fclose(output) != 0) throw MeasureError("cannot write " + path);
}

void progress(const std::string& message) { std::cerr << "slarix-measure: " << message << "\n"; }

std::string describe_settling(const SettleFigures& settle, std::size_t cycles, double tolerance_ps) {
  char text[256];
  std::snprintf(text, sizeof text,
                "mean offset %.1f ps over the %zu cycles before the last %zu, %.1f ps over the last %zu,"
                " drift %.1f ps against %g ps",
                settle.earlier_mean * 1e12, cycles, cycles, settle.later_mean * 1e12, cycles,
                settle.drift * 1e12, tolerance_ps);
  return text;
}

int run(const Options& options) {
  EdgeThreshold threshold = half_supply(*options.vdd);
  if (options.hysteresis) threshold.hysteresis = *options.hysteresis;

  // Read the record
  const WaveformFile file = WaveformFile::read(options.file, options.layout);
  progress("read " + std::to_string(file.rows()) + " rows of " + std::to_string(file.vectors()) +
           " vectors (" + (file.layout() == Layout::Pairs ? "paired" : "single-scale") +
           " layout) from " + options.file);

  const Trace& reference = file.trace(options.reference);
  const std::vector<double> reference_edges = rising_edges(reference, threshold);
  progress(std::to_string(reference_edges.size()) + " rising edges on " + reference.name);

  // Find the divided and clock edges
  std::vector<double> divided_edges;
  double record_start = reference.start();
  double record_end = reference.end();
  if (!options.divided.empty()) {
    const Trace& divided = file.trace(options.divided);
    divided_edges = rising_edges(divided, threshold);
    progress(std::to_string(divided_edges.size()) + " rising edges on " + divided.name);
    record_start = std::max(reference.start(), divided.start());
    record_end = std::min(reference.end(), divided.end());
  }
  std::vector<double> clock_edges;
  if (!options.clock.empty()) {
    const Trace& clock = file.trace(options.clock);
    clock_edges = rising_edges(clock, threshold);
    progress(std::to_string(clock_edges.size()) + " rising edges on " + clock.name);
  } else if (!options.clock_events.empty()) {
    // A digital node's own changes, so no analog copy of it has to be simulated or interpolated
    clock_edges = event_rising_edges(options.clock_events);
    progress(std::to_string(clock_edges.size()) + " rising edges in " + options.clock_events);
  }

  std::vector<std::pair<std::string, double>> figures;

  // Measure edge offsets
  if (!options.divided.empty()) {
    const OffsetFigures offsets =
        edge_offsets(reference_edges, divided_edges, record_start, record_end, options.cycles);
    figures.emplace_back("mean_offset_ps", offsets.mean_offset * 1e12);
    figures.emplace_back("static_phase_error_ps", offsets.static_phase_error * 1e12);
    figures.emplace_back("lock_error_ps", offsets.lock_error * 1e12);

    // Judge settling
    if (options.settle_cycles) {
      const std::size_t cycles = *options.settle_cycles;
      const double tolerance_ps = options.settle_tolerance_ps.value_or(10.0);
      const SettleFigures settle =
          settle_drift(reference_edges, divided_edges, record_start, record_end, cycles);
      const std::string description = describe_settling(settle, cycles, tolerance_ps);
      if (!settled(settle, tolerance_ps * 1e-12)) throw MeasureError("not settled: " + description);
      progress("settled: " + description);
      figures.emplace_back("settle_drift_ps", settle.drift * 1e12);
    }
  }

  // Measure the reference spur over the last cycles or over a window in lock. A segment's clock
  // serves only the ratio unless a window is given, because a loop that corrects a phase step has
  // no steady spur.
  const bool clock = !options.clock.empty() || !options.clock_events.empty();
  if (options.spur_window) {
    const auto [start, end] = *options.spur_window;
    std::vector<double> inside;
    for (const double edge : reference_edges) {
      if (edge >= start && edge <= end) inside.push_back(edge);
    }
    char window[128];
    std::snprintf(window, sizeof window, "spur window %.3f ns to %.3f ns holds %zu reference edges", start * 1e9,
                  end * 1e9, inside.size());
    if (inside.size() < 3) throw MeasureError(std::string(window) + ", at least 3 needed");
    progress(window);
    const SpurFigures spur = reference_spur(inside, clock_edges, inside.size() - 1);
    figures.emplace_back("spur_dbc", spur.spur_dbc);
    figures.emplace_back("spur_beta_rad", spur.beta);
    figures.emplace_back("spur_ratio", spur.ratio);
    figures.emplace_back("spur_cycles", static_cast<double>(inside.size() - 1));
  } else if (clock && !options.segment_from) {
    const SpurFigures spur = reference_spur(reference_edges, clock_edges, options.spur_cycles.value_or(20));
    figures.emplace_back("spur_dbc", spur.spur_dbc);
    figures.emplace_back("spur_beta_rad", spur.beta);
    figures.emplace_back("spur_ratio", spur.ratio);
  }

  // Measure supply power
  if (!options.supplies.empty()) {
    double start = 0.0;
    double end = 0.0;
    if (options.power_window) {
      std::tie(start, end) = *options.power_window;
    } else {
      if (reference_edges.size() < options.cycles + 1) {
        throw MeasureError("too few reference edges for the power window: " +
                           std::to_string(reference_edges.size()) + ", " +
                           std::to_string(options.cycles + 1) + " needed");
      }
      start = reference_edges[reference_edges.size() - options.cycles - 1];
      end = reference_edges.back();
    }
    char window[96];
    std::snprintf(window, sizeof window, "power window %.3f ns to %.3f ns", start * 1e9, end * 1e9);
    progress(window);
    double total = 0.0;
    for (const Supply& supply : options.supplies) {
      const double power = mean_power(file.trace(supply.voltage), file.trace(supply.current),
                                      supply.sense, start, end);
      figures.emplace_back("power_" + supply.name + "_mw", power * 1e3);
      total += power;
    }
    figures.emplace_back("power_mw", total * 1e3);
  }

  // Judge the phase-step segment
  if (options.segment_from) {
    const SegmentFigures segment =
        phase_step_segment(reference_edges, divided_edges, clock_edges, file.trace(options.control),
                           record_start, record_end, *options.segment_from);
    const SegmentRules rules{options.min_step_ps.value_or(100.0) * 1e-12, options.expect_ratio};
    const std::vector<std::string> faults = segment_faults(segment, rules);
    if (!faults.empty()) {
      std::string message = "phase-step segment fails: " + faults.front();
      for (std::size_t i = 1; i < faults.size(); ++i) message += "; " + faults[i];
      throw MeasureError(message);
    }
    progress("segment of " + std::to_string(segment.cycles) + " reference edges shows a correction");
    figures.emplace_back("segment_cycles", static_cast<double>(segment.cycles));
    figures.emplace_back("segment_first_offset_ps", segment.first_offset * 1e12);
    figures.emplace_back("segment_last_offset_ps", segment.last_offset * 1e12);
    figures.emplace_back("segment_ratio_min", static_cast<double>(segment.ratio_min));
    figures.emplace_back("segment_ratio_max", static_cast<double>(segment.ratio_max));
    figures.emplace_back("segment_control_change_mv", segment.control_change * 1e3);

    // Keep the response, and compare it with the model's
    if (!options.response_out.empty()) write_response(options.response_out, segment.offsets);
    if (!options.model_response.empty()) {
      const std::vector<double> model = read_response(options.model_response);
      if (model.size() < segment.offsets.size()) {
        throw MeasureError("the model response holds " + std::to_string(model.size()) + " cycles, the segment " +
                           std::to_string(segment.offsets.size()));
      }
      const std::vector<double> compared(model.begin(), model.begin() + static_cast<long>(segment.offsets.size()));
      const AgreementFigures agreement = model_agreement(segment.offsets, compared, *options.step_ps * 1e-12);
      progress("largest gap from the model at cycle " + std::to_string(agreement.worst_cycle) + " of " +
               std::to_string(agreement.cycles));
      figures.emplace_back("model_error_pct", agreement.error_fraction * 100.0);
      figures.emplace_back("model_error_cycle", static_cast<double>(agreement.worst_cycle));
    }
  }

  // Print only once every figure is good
  for (const auto& figure : figures) {
    if (!std::isfinite(figure.second)) throw MeasureError(figure.first + " is not finite");
  }
  for (const auto& figure : figures) print_figure(figure.first, figure.second);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-measure", usage_text, [&] { return run(parse_options(argc, argv)); });
}
