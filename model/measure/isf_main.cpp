// Impulse sensitivity tool
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/isf.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text =
    "usage: slarix-isf --positive VEC --negative VEC --kicks T1,T2,... --kick-width S --kick-charge C\n"
    "                  [--settle-periods P] [--lead-periods P] [--drift-order M]\n"
    "                  [--layout pairs|single] FILE\n";

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

double parse_double(const std::string& option, const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) {
    throw UsageError(option + " needs a number, not '" + text + "'");
  }
  return value;
}

std::vector<double> parse_list(const std::string& option, const std::string& text) {
  std::vector<double> values;
  std::size_t from = 0;
  while (from <= text.size()) {
    const std::size_t comma = text.find(',', from);
    const std::size_t to = comma == std::string::npos ? text.size() : comma;
    values.push_back(parse_double(option, text.substr(from, to - from)));
    if (comma == std::string::npos) break;
    from = comma + 1;
  }
  return values;
}

int run(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  std::string file;
  std::string positive;
  std::string negative;
  std::optional<Layout> layout;
  Kicks kicks;
  IsfSettings settings;
  for (std::size_t i = 0; i < args.size(); ++i) {
    const std::string& arg = args[i];
    auto value = [&]() -> const std::string& {
      if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
      return args[++i];
    };
    if (arg == "--positive") {
      positive = value();
    } else if (arg == "--negative") {
      negative = value();
    } else if (arg == "--kicks") {
      kicks.starts = parse_list(arg, value());
    } else if (arg == "--kick-width") {
      kicks.width = parse_double(arg, value());
    } else if (arg == "--kick-charge") {
      kicks.charge = parse_double(arg, value());
    } else if (arg == "--settle-periods") {
      settings.settle_periods = parse_double(arg, value());
    } else if (arg == "--lead-periods") {
      settings.lead_periods = parse_double(arg, value());
    } else if (arg == "--drift-order") {
      settings.drift_order = static_cast<int>(parse_double(arg, value()));
    } else if (arg == "--layout") {
      const std::string& name = value();
      if (name == "pairs") {
        layout = Layout::Pairs;
      } else if (name == "single") {
        layout = Layout::SingleScale;
      } else {
        throw UsageError("--layout is pairs or single, not '" + name + "'");
      }
    } else if (arg == "-h" || arg == "--help") {
      std::cout << usage_text;
      return 0;
    } else if (!arg.empty() && arg[0] == '-') {
      throw UsageError("unknown option " + arg);
    } else if (file.empty()) {
      file = arg;
    } else {
      throw UsageError("more than one waveform file given");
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
  try {
    return run(argc, argv);
  } catch (const UsageError& error) {
    std::cerr << "slarix-isf: " << error.what() << "\n" << usage_text;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "slarix-isf: error: " << error.what() << "\n";
    return 1;
  }
}
