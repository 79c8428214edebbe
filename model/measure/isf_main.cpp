// Impulse sensitivity tool
#include <cstdio>
#include <optional>
#include <string>
#include <vector>

#include "measure/isf.hpp"
#include "measure/options.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text =
    "usage: slarix-isf --positive VEC --negative VEC --kicks T1,T2,... --kick-width S --kick-charge C\n"
    "                  [--settle-periods P] [--lead-periods P] [--drift-order M]\n"
    "                  [--layout pairs|single] FILE\n";

std::vector<double> parse_list(const std::string& option, const std::string& text) {
  std::vector<double> values;
  std::size_t from = 0;
  while (from <= text.size()) {
    const std::size_t comma = text.find(',', from);
    const std::size_t to = comma == std::string::npos ? text.size() : comma;
    values.push_back(parse_number(option, text.substr(from, to - from)));
    if (comma == std::string::npos) break;
    from = comma + 1;
  }
  return values;
}

int run(int argc, char** argv) {
  std::string file;
  std::string positive;
  std::string negative;
  std::optional<Layout> layout;
  Kicks kicks;
  IsfSettings settings;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    if (line.is("--positive")) {
      positive = line.value();
    } else if (line.is("--negative")) {
      negative = line.value();
    } else if (line.is("--kicks")) {
      kicks.starts = parse_list(line.word(), line.value());
    } else if (line.is("--kick-width")) {
      kicks.width = line.number();
    } else if (line.is("--kick-charge")) {
      kicks.charge = line.number();
    } else if (line.is("--settle-periods")) {
      settings.settle_periods = line.number();
    } else if (line.is("--lead-periods")) {
      settings.lead_periods = line.number();
    } else if (line.is("--drift-order")) {
      settings.drift_order = static_cast<int>(line.number());
    } else if (line.is("--layout")) {
      layout = line.layout();
    } else {
      line.operand(file, "more than one waveform file given");
    }
  }
  if (file.empty()) throw UsageError("no waveform file given");
  if (positive.empty() || negative.empty()) throw UsageError("--positive and --negative are required");
  if (kicks.starts.empty()) throw UsageError("--kicks is required");
  if (!(kicks.width > 0.0)) throw UsageError("--kick-width must be greater than 0");
  if (kicks.charge == 0.0) throw UsageError("--kick-charge must not be 0");

  const WaveformFile waveforms = WaveformFile::read(file, layout);
  const IsfResult result =
      impulse_sensitivity(waveforms.trace(positive), waveforms.trace(negative), kicks, settings);

  for (const IsfPoint& point : result.points) {
    std::printf("isf_point %zu %.6f %.6e %.6e\n", point.kick, point.theta, point.shift, point.gamma);
  }
  std::printf("isf_kicks = %zu\n", result.points.size());
  std::printf("isf_period_s = %.9e\n", result.period);
  std::printf("isf_swing_v = %.6f\n", result.swing);
  std::printf("isf_node_c = %.6e\n", result.capacitance);
  std::printf("isf_qmax_c = %.6e\n", result.qmax);
  std::printf("isf_rms = %.6f\n", result.rms);
  std::printf("isf_dc = %.6f\n", result.dc);
  std::printf("isf_fit_residual_s = %.6e\n", result.residual);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-isf", usage_text, [&] { return run(argc, argv); });
}
