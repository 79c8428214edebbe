// Bench fit tool
#include <complex>
#include <cstdio>
#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "measure/fit.hpp"
#include "measure/options.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text =
    "usage: slarix-fit parabola --point V:MHZ --point V:MHZ --point V:MHZ [--at V]\n"
    "       slarix-fit slope --point V:HZ --point V:HZ... --at V\n"
    "       slarix-fit fit-divider --vdd V --clock VEC --divided VEC --enable VEC --from T --periods K\n"
    "                              --ratio N FILE\n"
    "       slarix-fit buffer-delay --vdd V --source VEC --buffered VEC --edges K FILE\n"
    "       slarix-fit segments --plus VEC --minus VEC --starts T,T... --stop T --skip K --start-skip K\n"
    "                           --switch-delay T --periods K FILE\n"
    "       slarix-fit startup --vdd V --bias-enable VEC --osc-enable VEC --bias-current VEC...\n"
    "                          --tail-current VEC --tolerance X --window T FILE\n"
    "       slarix-fit filter --frequency HZ --admittance RE,IM --zero-ratio RE,IM\n"
    "       slarix-fit pole --response VEC FILE\n"
    "       slarix-fit window --reset S --lagging S:0|1,... --leading S:0|1,...\n"
    "       slarix-fit divider --vdd V --clock VEC --enable VEC --divided VEC --period S FILE\n";

// Option values of every command, each read once and checked by the command that needs it
struct Options {
  std::map<std::string, std::string> text;
  std::map<std::string, double> numbers;
  std::map<std::string, std::size_t> counts;
  std::vector<CurvePoint> points;
  std::vector<std::string> bias_currents;
  std::string file;
};

CurvePoint parse_point(const std::string& option, const std::string& text) {
  const std::size_t colon = text.find(':');
  if (colon == std::string::npos || text.find(':', colon + 1) != std::string::npos) {
    throw UsageError(option + " needs V:VALUE, not '" + text + "'");
  }
  return {parse_number(option, text.substr(0, colon)), parse_number(option, text.substr(colon + 1))};
}

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::size_t begin = 0;
  while (true) {
    const std::size_t end = text.find(separator, begin);
    parts.push_back(text.substr(begin, end - begin));
    if (end == std::string::npos) return parts;
    begin = end + 1;
  }
}

std::vector<double> parse_list(const std::string& option, const std::string& text) {
  std::vector<double> values;
  for (const std::string& part : split(text, ',')) values.push_back(parse_number(option, part));
  return values;
}

std::complex<double> parse_complex(const std::string& option, const std::string& text) {
  const std::vector<std::string> parts = split(text, ',');
  if (parts.size() != 2) throw UsageError(option + " needs RE,IM, not '" + text + "'");
  return {parse_number(option, parts[0]), parse_number(option, parts[1])};
}

// Window samples as offset:state pairs, state 1 inside the window and 0 outside
void parse_samples(const std::string& option, const std::string& text, std::vector<double>& offsets,
                   std::vector<bool>& inside) {
  for (const std::string& part : split(text, ',')) {
    const std::size_t colon = part.find(':');
    const std::string state = colon == std::string::npos ? "" : part.substr(colon + 1);
    if (state != "0" && state != "1") throw UsageError(option + " needs OFFSET:0 or OFFSET:1, not '" + part + "'");
    offsets.push_back(parse_number(option, part.substr(0, colon)));
    inside.push_back(state == "1");
  }
}

// A whole number that may be zero
std::size_t parse_skip(const std::string& option, const std::string& text) {
  return text == "0" ? 0 : parse_count(option, text);
}

Options parse(int argc, char** argv, const std::set<std::string>& allowed) {
  static const std::set<std::string> names = {
      "--clock",        "--divided",  "--enable",   "--source",     "--buffered",   "--plus",
      "--minus",        "--bias-enable", "--osc-enable", "--tail-current", "--response", "--starts",
      "--admittance",   "--zero-ratio", "--lagging",  "--leading"};
  static const std::set<std::string> numbers = {"--at", "--from", "--stop", "--switch-delay", "--tolerance"};
  static const std::set<std::string> positives = {"--vdd", "--window", "--frequency", "--reset", "--period"};
  static const std::set<std::string> counts = {"--periods", "--ratio", "--edges"};
  static const std::set<std::string> skips = {"--skip", "--start-skip"};

  Options options;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    const std::string option = line.word();
    const bool known = option == "--point" || option == "--bias-current" || names.count(option) ||
                       numbers.count(option) || positives.count(option) || counts.count(option) ||
                       skips.count(option);
    if (known && !allowed.count(option)) throw UsageError(option + " does not belong to this command");
    auto once = [&](const auto& map) {
      if (map.count(option)) throw UsageError(option + " given twice");
    };
    if (option == "--point") {
      options.points.push_back(parse_point(option, line.value()));
    } else if (option == "--bias-current") {
      options.bias_currents.push_back(line.value());
    } else if (names.count(option)) {
      once(options.text);
      options.text[option] = line.value();
    } else if (numbers.count(option)) {
      once(options.numbers);
      options.numbers[option] = line.number();
    } else if (positives.count(option)) {
      once(options.numbers);
      options.numbers[option] = line.positive();
    } else if (counts.count(option)) {
      once(options.counts);
      options.counts[option] = line.count();
    } else if (skips.count(option)) {
      once(options.counts);
      options.counts[option] = parse_skip(option, line.value());
    } else {
      line.operand(options.file, "one file only");
    }
  }
  return options;
}

// Checked access to the options that a command needs
class Needs {
 public:
  Needs(const std::string& command, const Options& options) : command_(command), options_(options) {}

  const std::string& text(const char* option) const {
    const auto found = options_.text.find(option);
    if (found == options_.text.end()) throw UsageError(command_ + " needs " + option);
    return found->second;
  }
  double number(const char* option) const {
    const auto found = options_.numbers.find(option);
    if (found == options_.numbers.end()) throw UsageError(command_ + " needs " + option);
    return found->second;
  }
  std::size_t count(const char* option) const {
    const auto found = options_.counts.find(option);
    if (found == options_.counts.end()) throw UsageError(command_ + " needs " + option);
    return found->second;
  }
  const std::string& file() const {
    if (options_.file.empty()) throw UsageError(command_ + " needs a waveform file");
    return options_.file;
  }
  void no_file() const {
    if (!options_.file.empty()) throw UsageError(command_ + " takes no file");
  }

 private:
  std::string command_;
  const Options& options_;
};

// Full precision, so that a bench reading the figure back loses nothing
void print(const char* name, double value) { std::printf("%s = %.17g\n", name, value); }
void print_count(const char* name, std::size_t value) { std::printf("%s = %zu\n", name, value); }

int parabola(const Needs& needs, const Options& options) {
  needs.no_file();
  const Parabola fit = parabola_through(options.points);
  const std::optional<double> at =
      options.numbers.count("--at") ? std::optional<double>(options.numbers.at("--at")) : std::nullopt;
  print("centre_v", fit.centre_v);
  print("centre_mhz", fit.centre_value);
  print("gain_mhz_per_v", fit.gain);
  print("curvature_mhz_per_v2", fit.curvature);
  if (at) print("fitted_mhz", fit.at(*at));
  return 0;
}

int slope(const Needs& needs, const Options& options) {
  needs.no_file();
  print("slope_hz_per_v", slope_at(options.points, needs.number("--at")));
  return 0;
}

int loop_divider(const Needs& needs, const Options&) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const double half = needs.number("--vdd") / 2.0;
  const double enable_at = first_after(crossings(file.trace(needs.text("--enable")), half), 0.0, "enable edge");
  const FitDivider fit = fit_divider(crossings(file.trace(needs.text("--clock")), half),
                                     crossings(file.trace(needs.text("--divided")), half), enable_at,
                                     needs.number("--from"), needs.count("--periods"));

  // The divider must divide by N and its delay must lie within a ring period
  const double ratio = static_cast<double>(needs.count("--ratio"));
  if (std::abs(fit.ratio - ratio) > 0.05) {
    char message[160];
    std::snprintf(message, sizeof message, "the divider gave %.2f ring periods between its first two edges, not %g",
                  fit.ratio, ratio);
    throw MeasureError(message);
  }
  if (!(fit.delay > 0.0 && fit.delay < fit.ring_period) || !(fit.first_delay > 0.0)) {
    throw MeasureError("a divider delay lies outside one ring period");
  }
  print("ring_mhz", 1e-6 / fit.ring_period);
  print("divider_first_delay_ps", fit.first_delay * 1e12);
  print("divider_delay_ps", fit.delay * 1e12);
  std::printf("divider_first_count = %ld\n", fit.first_count);
  print("divider_ratio", fit.ratio);
  return 0;
}

int reference_buffer(const Needs& needs, const Options&) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const double half = needs.number("--vdd") / 2.0;
  print("buffer_delay_s", buffer_delay(crossings(file.trace(needs.text("--source")), half),
                                       crossings(file.trace(needs.text("--buffered")), half),
                                       needs.count("--edges")));
  return 0;
}

int segments(const Needs& needs, const Options&) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const Trace& plus = file.trace(needs.text("--plus"));
  const Trace& minus = file.trace(needs.text("--minus"));
  Trace difference{"difference", plus.time, {}};
  for (std::size_t k = 0; k < plus.value.size(); ++k) difference.value.push_back(plus.value[k] - minus.value[k]);

  const SegmentRule rule{needs.count("--skip"), needs.count("--start-skip"), needs.number("--switch-delay"),
                         needs.count("--periods")};
  const std::vector<double> found = segment_frequencies(crossings(difference, 0.0),
                                                        parse_list("--starts", needs.text("--starts")),
                                                        needs.number("--stop"), rule);
  print_count("segment_count", found.size());
  for (std::size_t k = 0; k < found.size(); ++k) {
    std::printf("segment%zu_hz = %.17g\n", k, found[k]);
  }
  return 0;
}

int startup(const Needs& needs, const Options& options) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const double half = needs.number("--vdd") / 2.0;
  const double tolerance = needs.number("--tolerance");
  const double window = needs.number("--window");
  if (options.bias_currents.empty()) throw UsageError("startup needs --bias-current");

  // bias_en, then osc_en after it
  const double bias_on = first_after(crossings(file.trace(needs.text("--bias-enable")), half), 0.0, "bias_en edge");
  const double osc_on = first_after(crossings(file.trace(needs.text("--osc-enable")), half), bias_on, "osc_en edge");

  // Slowest bias current up to osc_en, then the tail to the end
  double bias = 0.0;
  for (const std::string& name : options.bias_currents) {
    bias = std::max(bias, settling_time(file.trace(name), bias_on, osc_on, tolerance, window).time);
  }
  const Trace& tail = file.trace(needs.text("--tail-current"));
  const Settling settled = settling_time(tail, osc_on, tail.end(), tolerance, window);
  print("bias_start_s", bias);
  print("tail_start_s", settled.time);
  print("tail_current_a", std::abs(settled.final_value));
  return 0;
}

int filter(const Needs& needs, const Options&) {
  needs.no_file();
  const FilterValues found = filter_values(parse_complex("--admittance", needs.text("--admittance")),
                                           parse_complex("--zero-ratio", needs.text("--zero-ratio")),
                                           needs.number("--frequency"));
  print("filter_r_ohm", found.r);
  print("filter_c1_f", found.c1);
  print("filter_c2_f", found.c2);
  return 0;
}

int pole(const Needs& needs, const Options&) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const Trace& response = file.trace(needs.text("--response"));
  print("pole_hz", pole_from_response(response.time, response.value));
  return 0;
}

int window(const Needs& needs, const Options&) {
  needs.no_file();
  std::vector<double> lagging_offsets, leading_offsets;
  std::vector<bool> lagging_inside, leading_inside;
  parse_samples("--lagging", needs.text("--lagging"), lagging_offsets, lagging_inside);
  parse_samples("--leading", needs.text("--leading"), leading_offsets, leading_inside);
  const double lagging = window_edge(lagging_offsets, lagging_inside);
  const double leading = window_edge(leading_offsets, leading_inside);
  print("window_lagging_s", lagging);
  print("window_leading_s", leading);
  print("window_s", lock_window(lagging, leading, needs.number("--reset")));
  return 0;
}

int divider(const Needs& needs, const Options&) {
  const WaveformFile file = WaveformFile::read(needs.file(), Layout::SingleScale);
  const double half = needs.number("--vdd") / 2.0;
  const double enable_at = first_after(crossings(file.trace(needs.text("--enable")), half), 0.0, "enable edge");
  const double divided = first_after(crossings(file.trace(needs.text("--divided")), half), enable_at, "divided edge");
  const DividerTiming timing =
      divider_timing(crossings(file.trace(needs.text("--clock")), half), enable_at, divided, needs.number("--period"));
  print_count("divider_first_count", timing.count);
  print("divider_delay_s", timing.delay);
  return 0;
}

struct Command {
  std::function<int(const Needs&, const Options&)> body;
  std::set<std::string> options;
};

int run(int argc, char** argv) {
  static const std::map<std::string, Command> commands = {
      {"parabola", {parabola, {"--point", "--at"}}},
      {"slope", {slope, {"--point", "--at"}}},
      {"fit-divider",
       {loop_divider, {"--vdd", "--clock", "--divided", "--enable", "--from", "--periods", "--ratio"}}},
      {"buffer-delay", {reference_buffer, {"--vdd", "--source", "--buffered", "--edges"}}},
      {"segments",
       {segments,
        {"--plus", "--minus", "--starts", "--stop", "--skip", "--start-skip", "--switch-delay", "--periods"}}},
      {"startup",
       {startup,
        {"--vdd", "--bias-enable", "--osc-enable", "--bias-current", "--tail-current", "--tolerance", "--window"}}},
      {"filter", {filter, {"--frequency", "--admittance", "--zero-ratio"}}},
      {"pole", {pole, {"--response"}}},
      {"window", {window, {"--reset", "--lagging", "--leading"}}},
      {"divider", {divider, {"--vdd", "--clock", "--enable", "--divided", "--period"}}},
  };
  if (argc < 2) throw UsageError("a command is required");
  const std::string command = argv[1];
  if (command == "-h" || command == "--help") {
    std::fputs(usage_text, stdout);
    return 0;
  }
  const auto found = commands.find(command);
  if (found == commands.end()) throw UsageError("unknown command " + command);

  // The words after the command, as CommandLine skips its first word
  const Options options = parse(argc - 1, argv + 1, found->second.options);
  return found->second.body(Needs(command, options), options);
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-fit", usage_text, [&] { return run(argc, argv); }, "FAILED");
}
