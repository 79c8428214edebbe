// Loop model tool
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "loop/linear.hpp"
#include "loop/loop.hpp"
#include "loop/params.hpp"
#include "loop/runs.hpp"

namespace {

using namespace slarix::loop;

constexpr const char* usage_text =
    "usage: slarix-model lock --params FILE [--ratio N | --all-ratios] [--band B] [--limit-us T]\n"
    "       slarix-model loop --params FILE [--ratio N] [--band B --vctrl V]\n"
    "       slarix-model step --params FILE [--ratio N] [--band B] [--limit-us T] --step-ps S [--cycles K] [--out FILE]\n"
    "       slarix-model jitter --params FILE --noise FILE [--ratio N] [--band B --vctrl V]\n";

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Options {
  std::string command;
  std::string params;
  std::string noise;
  std::string out;
  std::optional<int> ratio;
  bool all_ratios = false;
  std::optional<int> band;
  std::optional<double> vctrl;
  std::optional<double> step_ps;
  int cycles = 10;
  std::optional<double> limit_us;
};

double parse_number(const std::string& option, const std::string& text) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value)) throw UsageError(option + " needs a number, not '" + text + "'");
  return value;
}

int parse_whole(const std::string& option, const std::string& text, int low, int high) {
  char* end = nullptr;
  const long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || *end != '\0' || value < low || value > high) {
    throw UsageError(option + " needs a whole number from " + std::to_string(low) + " to " + std::to_string(high) +
                     ", not '" + text + "'");
  }
  return static_cast<int>(value);
}

Options parse_options(int argc, char** argv) {
  if (argc < 2) throw UsageError("no command");
  Options options;
  options.command = argv[1];
  if (options.command != "lock" && options.command != "loop" && options.command != "step" && options.command != "jitter") {
    throw UsageError("unknown command '" + options.command + "'");
  }
  for (int i = 2; i < argc; ++i) {
    const std::string option = argv[i];
    const auto value = [&]() -> std::string {
      if (i + 1 >= argc) throw UsageError(option + " needs a value");
      return argv[++i];
    };
    if (option == "--params") {
      options.params = value();
    } else if (option == "--noise") {
      options.noise = value();
    } else if (option == "--out") {
      options.out = value();
    } else if (option == "--ratio") {
      options.ratio = parse_whole(option, value(), 10, 16);
    } else if (option == "--all-ratios") {
      options.all_ratios = true;
    } else if (option == "--band") {
      options.band = parse_whole(option, value(), 0, 31);
    } else if (option == "--vctrl") {
      options.vctrl = parse_number(option, value());
    } else if (option == "--step-ps") {
      options.step_ps = parse_number(option, value());
    } else if (option == "--cycles") {
      options.cycles = parse_whole(option, value(), 1, 10000);
    } else if (option == "--limit-us") {
      options.limit_us = parse_number(option, value());
      if (!(*options.limit_us > 0.0)) throw UsageError("--limit-us must be positive");
    } else {
      throw UsageError("unknown option '" + option + "'");
    }
  }

  // Check what each command needs
  if (options.params.empty()) throw UsageError("--params is required");
  if (options.all_ratios && options.ratio) throw UsageError("give --ratio or --all-ratios, not both");
  if (options.all_ratios && options.command != "lock") throw UsageError("--all-ratios belongs to lock");
  const bool linear = options.command == "loop" || options.command == "jitter";
  if (linear && options.band.has_value() != options.vctrl.has_value()) throw UsageError("give --band and --vctrl together");
  if (options.vctrl && !linear) throw UsageError("--vctrl belongs to loop and jitter");
  if (options.command == "jitter" && options.noise.empty()) throw UsageError("jitter needs --noise");
  if (options.command != "jitter" && !options.noise.empty()) throw UsageError("--noise belongs to jitter");
  if (options.command == "step" && !options.step_ps) throw UsageError("step needs --step-ps");
  if (linear && options.limit_us) throw UsageError("--limit-us belongs to lock and step");
  if (options.command != "step" && (options.step_ps || !options.out.empty())) {
    throw UsageError("--step-ps and --out belong to step");
  }
  return options;
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void progress(const std::string& text) {
  std::fprintf(stderr, "slarix-model: %s\n", text.c_str());
  std::fflush(stderr);
}

int lock_command(const Parameters& params, const Options& options) {
  std::vector<int> ratios;
  if (options.all_ratios) {
    for (int ratio = 10; ratio <= 16; ++ratio) ratios.push_back(ratio);
  } else {
    ratios.push_back(options.ratio.value_or(16));
  }

  // Run each ratio from reset and keep the worst lock time
  std::map<int, LockRun> runs;
  std::string failures;
  for (const int ratio : ratios) {
    progress("lock from reset at N = " + std::to_string(ratio));
    Loop loop(params);
    const double release = start_from_reset(loop, {ratio, options.band});
    const LockRun run = run_to_lock(loop, release, options.limit_us.value_or(40.0) * 1e-6);
    if (run.cal_fail) {
      failures += " N = " + std::to_string(ratio) + " set cal_fail at band " + std::to_string(run.band) + ";";
    } else if (!run.locked) {
      failures += " N = " + std::to_string(ratio) + " did not lock within " + std::to_string(options.limit_us.value_or(40.0)) + " us;";
    }
    runs[ratio] = run;
  }
  if (!failures.empty()) {
    std::fprintf(stderr, "slarix-model: lock failed:%s\n", failures.c_str());
    return 1;
  }

  double worst = 0.0;
  for (const auto& [ratio, run] : runs) worst = std::max(worst, run.lock);
  print("lock_time_us", worst * 1e6);
  if (!options.all_ratios) {
    const LockRun& run = runs.begin()->second;
    print("band", run.band);
    print("closed_us", run.closed * 1e6);
    print("lock_vctrl_v", run.vctrl);
    return 0;
  }
  for (const auto& [ratio, run] : runs) {
    const std::string suffix = "_n" + std::to_string(ratio);
    print("lock_time_us" + suffix, run.lock * 1e6);
    print("band" + suffix, run.band);
    print("closed_us" + suffix, run.closed * 1e6);
    print("lock_vctrl_v" + suffix, run.vctrl);
  }
  return 0;
}

void print_loop(const LockPoint& point, const LinearLoop& loop) {
  print("ratio", point.ratio);
  print("band", point.band);
  print("vctrl_v", point.vctrl);
  print("output_mhz", point.output_hz / 1e6);
  print("kvco_mhz_per_v", point.kvco_hz_per_v / 1e6);
  print("icp_up_ua", point.pump_up_a * 1e6);
  print("icp_dn_ua", point.pump_dn_a * 1e6);
  print("icp_ua", loop.icp * 1e6);
  print("crossover_mhz", loop.crossover_hz() / 1e6);
  print("phase_margin_deg", loop.phase_margin_deg());
}

// The lock point, or the band and vctrl given
LockPoint chosen_point(const Parameters& params, const Options& options) {
  const int ratio = options.ratio.value_or(16);
  if (options.band) return operating_point(params, ratio, *options.band, *options.vctrl);
  return find_lock_point(params, ratio);
}

int loop_command(const Parameters& params, const Options& options) {
  const LockPoint point = chosen_point(params, options);
  print_loop(point, linear_loop(params, point));
  return 0;
}

int step_command(const Parameters& params, const Options& options) {
  const int ratio = options.ratio.value_or(16);
  Loop loop(params);
  progress("lock from reset at N = " + std::to_string(ratio));
  const double release = start_from_reset(loop, {ratio, options.band});
  const LockRun run = run_to_lock(loop, release, options.limit_us.value_or(40.0) * 1e-6);
  if (!run.locked) throw ModelError(run.cal_fail ? "cal_fail rose before lock" : "no lock within the limit");

  progress("settling, then a reference step of " + std::to_string(*options.step_ps) + " ps");
  const StepRun step = run_step(loop, *options.step_ps * 1e-12, options.cycles, 10, 1e-12, 100, 100e-6);
  print("lock_time_us", run.lock * 1e6);
  print("band", run.band);
  print("settled_offset_ps", step.settled_offset * 1e12);
  print("step_ps", *options.step_ps);
  print("step_at_us", step.step_time * 1e6);
  for (std::size_t k = 0; k < step.offsets.size(); ++k) print("step_offset_ps_" + std::to_string(k), step.offsets[k] * 1e12);

  if (!options.out.empty()) {
    std::ofstream file(options.out);
    file << "# cycle offset_ps, divided edge less reference edge after a " << *options.step_ps
         << " ps reference step (slarix-model step)\n";
    for (std::size_t k = 0; k < step.offsets.size(); ++k) file << k << " " << step.offsets[k] * 1e12 << "\n";
    if (!file) throw ModelError(options.out + ": cannot write");
  }
  return 0;
}

int jitter_command(const Parameters& params, const Options& options) {
  const NoiseFile noise = read_noise(options.noise);
  const LockPoint point = chosen_point(params, options);
  const LinearLoop loop = linear_loop(params, point);
  progress("jitter from 10 kHz to 25 MHz, an estimate from device noise and simulated sensitivities, reference noiseless");
  const JitterFigures jitter = integrate_jitter(loop, noise, 10e3, 25e6);
  print_loop(point, loop);
  for (const auto& [name, value] : jitter.sources_s) print("jitter_" + name + "_ps", value * 1e12);
  print("jitter_ps", jitter.total_s * 1e12);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  Options options;
  try {
    options = parse_options(argc, argv);
  } catch (const UsageError& error) {
    std::fprintf(stderr, "slarix-model: %s\n%s", error.what(), usage_text);
    return 2;
  }
  try {
    const Parameters params = read_parameters(options.params);
    if (options.command == "lock") return lock_command(params, options);
    if (options.command == "loop") return loop_command(params, options);
    if (options.command == "step") return step_command(params, options);
    return jitter_command(params, options);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "slarix-model: %s\n", error.what());
    return 1;
  }
}
