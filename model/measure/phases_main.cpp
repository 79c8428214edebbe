// Phase spacing tool
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure/edges.hpp"
#include "measure/options.hpp"
#include "measure/spacing.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text =
    "usage: slarix-phases --vdd V [--phases PREFIX] [--ring PREFIX] [--frequency HZ]\n"
    "                     [--tolerance-pct P] [--log NGSPICE_LOG [--from-log]] FILE\n";

struct Options {
  std::string file;
  std::optional<double> vdd;
  std::string phases = "phase";
  std::string ring;
  double frequency = 800e6;
  double tolerance_pct = 0.5;
  std::string log;
  bool from_log = false;
};

Options parse_options(int argc, char** argv) {
  Options options;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    if (line.is("--vdd")) {
      options.vdd = line.positive();
    } else if (line.is("--phases")) {
      options.phases = line.value();
    } else if (line.is("--ring")) {
      options.ring = line.value();
    } else if (line.is("--frequency")) {
      options.frequency = line.positive();
    } else if (line.is("--tolerance-pct")) {
      options.tolerance_pct = line.positive();
    } else if (line.is("--log")) {
      options.log = line.value();
    } else if (line.is("--from-log")) {
      options.from_log = true;
    } else {
      line.operand(options.file, "more than one waveform file given");
    }
  }
  if (options.file.empty()) throw UsageError("no waveform file given");
  if (!options.vdd) throw UsageError("--vdd is required (output edges are taken at vdd/2)");
  if (options.from_log && options.log.empty()) throw UsageError("--from-log needs --log");
  if (options.phases.empty() || options.phases == options.ring) {
    throw UsageError("--phases and --ring need two different prefixes");
  }
  return options;
}

void progress(const std::string& message) { std::cerr << "slarix-phases: " << message << "\n"; }

std::array<std::vector<double>, phase_count> phase_edges(const WaveformFile& file,
                                                         const std::string& prefix,
                                                         const EdgeThreshold& threshold, double from) {
  std::array<std::vector<double>, phase_count> edges;
  for (std::size_t k = 0; k < phase_count; ++k) {
    for (double time : rising_edges(file.trace(prefix + std::to_string(k)), threshold)) {
      if (time >= from) edges[k].push_back(time);
    }
  }
  return edges;
}

std::string read_log(const std::string& path) {
  std::ifstream stream(path);
  if (!stream) throw MeasureError("cannot open ngspice log " + path);
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

// The last "measure_from = T" line of the log
double measurement_start(const std::string& log_text) {
  static const std::regex line(R"(^\s*measure_from\s*=\s*(\S+)\s*$)");
  std::optional<double> start;
  std::istringstream lines(log_text);
  std::string text;
  while (std::getline(lines, text)) {
    std::smatch match;
    if (!std::regex_match(text, match, line)) continue;
    char* end = nullptr;
    const double value = std::strtod(match[1].str().c_str(), &end);
    if (*end != '\0' || !std::isfinite(value) || value < 0.0) {
      throw MeasureError("measure_from '" + match[1].str() + "' is not a time");
    }
    start = value;
  }
  if (!start) throw MeasureError("the ngspice log holds no measure_from line");
  return *start;
}

int run(const Options& options) {
  const WaveformFile file = WaveformFile::read(options.file, Layout::SingleScale);
  if (!file.has_header()) throw MeasureError(options.file + " has no header line naming its vectors");
  progress("read " + std::to_string(file.rows()) + " rows of " + std::to_string(file.vectors()) +
           " vectors from " + options.file);

  std::vector<std::pair<std::string, double>> figures;
  const double nominal_period = 1.0 / options.frequency;
  const std::string log_text = options.log.empty() ? std::string() : read_log(options.log);
  const double from = options.from_log ? measurement_start(log_text) : 0.0;
  if (options.from_log) progress("measuring from " + std::to_string(from * 1e9) + " ns");

  // Measure the outputs
  const SpacingFigures outputs =
      phase_spacing(phase_edges(file, options.phases, half_supply(*options.vdd), from), nominal_period);
  const double frequency = 1.0 / outputs.period;
  const double offset_pct = (frequency - options.frequency) / options.frequency * 100.0;
  progress(std::to_string(outputs.cycles) + " cycles of " + options.phases + "0 at " +
           std::to_string(frequency * 1e-6) + " MHz");
  if (std::abs(offset_pct) > options.tolerance_pct) {
    throw MeasureError("the outputs run at " + std::to_string(frequency * 1e-6) + " MHz, " +
                       std::to_string(offset_pct) + " % from the nominal frequency, beyond " +
                       std::to_string(options.tolerance_pct) + " %");
  }
  figures.emplace_back("frequency_mhz", frequency * 1e-6);
  figures.emplace_back("frequency_offset_pct", offset_pct);
  figures.emplace_back("spacing_cycles", static_cast<double>(outputs.cycles));
  for (std::size_t k = 0; k < phase_count; ++k) {
    figures.emplace_back("spacing" + std::to_string(k) + "_error_ps", outputs.error[k] * 1e12);
  }
  figures.emplace_back("spacing_error_ps", outputs.worst_error * 1e12);
  figures.emplace_back("worst_spacing", static_cast<double>(outputs.worst_index));

  // Measure the ring's differential nodes
  if (!options.ring.empty()) {
    const EdgeThreshold crossing{0.0, 0.1 * *options.vdd};
    const SpacingFigures ring =
        phase_spacing(phase_edges(file, options.ring, crossing, from), nominal_period);
    figures.emplace_back("ring_spacing_error_ps", ring.worst_error * 1e12);
    figures.emplace_back("ring_worst_spacing", static_cast<double>(ring.worst_index));
  }

  for (const auto& figure : figures) {
    if (!std::isfinite(figure.second)) throw MeasureError(figure.first + " is not finite");
  }
  for (const auto& figure : figures) std::printf("%s = %.6g\n", figure.first.c_str(), figure.second);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-phases", usage_text, [&] { return run(parse_options(argc, argv)); });
}
