// Command-line tool tests
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double reference_period = 20e-9;
constexpr double output_period = reference_period / 16;
constexpr double beta = 0.0632;

std::string tool;

struct Result {
  int status = -1;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;
  bool clean = true;
};

std::string read_text(const std::string& path) {
  std::ifstream stream(path);
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream stream(path);
  stream << text;
}

// Run the tool and parse its name = number lines
Result run(const std::string& arguments) {
  const std::string command = "'" + tool + "' " + arguments + " >cli_out.txt 2>cli_err.txt";
  std::printf("cli: running slarix-measure %s\n", arguments.c_str());
  std::fflush(stdout);
  const int raw = std::system(command.c_str());
  Result result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.out = read_text("cli_out.txt");
  result.err = read_text("cli_err.txt");

  const std::regex figure(R"(^([a-z0-9_]+) = (-?[0-9][0-9.]*(e[-+][0-9]+)?)$)");
  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_match(line, match, figure)) {
      result.figures[match[1]] = std::stod(match[2]);
    } else {
      result.clean = false;
    }
  }
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  return found == result.figures.end() ? NAN : found->second;
}

void expect_failure(test::Checks& check, const std::string& what, const std::string& arguments,
                    int status, const std::string& message) {
  const Result result = run(arguments);
  std::string last_line = result.err;
  while (!last_line.empty() && last_line.back() == '\n') last_line.pop_back();
  last_line = last_line.substr(last_line.rfind('\n') + 1);
  const std::string detail = " (stderr: " + last_line + ")";
  check.that(what + ", exit status " + std::to_string(status) + detail, result.status == status);
  check.that(what + ", says '" + message + "'", result.err.find(message) != std::string::npos);
  check.that(what + ", prints no figure", result.out.empty());
}

// Phase 0 at 800 MHz with beta sin(2 pi 50 MHz t) on its rising edges
std::vector<double> phase_edges(std::size_t count) {
  std::vector<double> edges;
  for (std::size_t i = 0; i < count; ++i) {
    const double ideal = 0.4e-9 + output_period * static_cast<double>(i);
    double t = ideal;
    for (int pass = 0; pass < 8; ++pass) {
      t = ideal - output_period * beta * std::sin(2 * pi * 50e6 * t + 0.5) / (2 * pi);
    }
    edges.push_back(t);
  }
  return edges;
}

// Write a loop record with the given divided-clock delay
void write_loop(const std::string& path, double delay, measure::Layout layout) {
  const std::size_t cycles = 26;
  const std::vector<double> time = test::time_grid(cycles * reference_period, output_period / 100, 41);

  const std::vector<double> reference_rising = test::regular_edges(1e-9, reference_period, cycles);
  const std::vector<double> reference_falling = test::regular_edges(6e-9, reference_period, cycles);
  const std::vector<double> divided_rising = test::regular_edges(1e-9 + delay, reference_period, cycles);
  const std::vector<double> divided_falling = test::regular_edges(11e-9 + delay, reference_period, cycles);
  const std::vector<double> phase_rising = phase_edges(16 * cycles);
  const std::vector<double> phase_falling = test::regular_edges(0.4e-9 + 0.5 * output_period, output_period, 16 * cycles);

  std::vector<test::Column> columns{
      {"v(ref)", test::clock_wave(time, reference_rising, reference_falling, 1.8, 100e-12)},
      {"v(div)", test::clock_wave(time, divided_rising, divided_falling, 1.8, 100e-12)},
      {"v(ph0)", test::clock_wave(time, phase_rising, phase_falling, 1.8, 60e-12)},
      {"v(vdd)", std::vector<double>(time.size(), 1.8)},
      {"i(vring)", {}},
      {"i(vpump)", std::vector<double>(time.size(), -0.5e-3)},
      {"i(vsense)", std::vector<double>(time.size(), 1e-3)}};
  for (double t : time) columns[4].values.push_back(t < 100e-9 ? -10e-3 : -2e-3);
  test::write_wrdata(path, time, columns, layout, true);
}

}  // namespace

int main(int argc, char** argv) {
  test::Checks check("cli");
  if (argc != 3) {
    std::printf("cli: FAIL needs the tool and the folder of committed waveform cases\n");
    return 1;
  }
  tool = argv[1];
  const std::string cases = argv[2];
  return test::run_suite(check, [&] {
    // Write the loop records
    std::printf("cli: writing synthetic loop records\n");
    write_loop("loop_late.txt", 37e-12, measure::Layout::Pairs);
    write_loop("loop_early.txt", -37e-12, measure::Layout::SingleScale);

    // Measure every figure of a late divided clock
    const std::string all =
        " --vdd 1.8 --ref 'v(ref)' --div 'v(div)' --clock 'v(ph0)'"
        " --supply ring:'v(vdd)':'i(vring)' --supply pump:'v(vdd)':'i(vpump)'"
        " --sense bias:'v(vdd)':'i(vsense)'";
    {
      const Result result = run(all + " loop_late.txt");
      check.that("late div, exit status 0", result.status == 0);
      check.that("late div, stdout holds only name = number lines", result.clean);
      check.near("late div, mean_offset_ps", figure(result, "mean_offset_ps"), 37.0, 0.5);
      check.near("late div, static_phase_error_ps", figure(result, "static_phase_error_ps"), 37.0, 0.5);
      check.near("late div, lock_error_ps", figure(result, "lock_error_ps"), 37.0, 1.0);
      check.near("spur_dbc", figure(result, "spur_dbc"), 20 * std::log10(beta / 2), 0.5);
      check.near("spur_ratio", figure(result, "spur_ratio"), 16.0, 0.0);
      check.near("power_ring_mw", figure(result, "power_ring_mw"), 3.6, 1e-6);
      check.near("power_pump_mw", figure(result, "power_pump_mw"), 0.9, 1e-6);
      check.near("power_bias_mw", figure(result, "power_bias_mw"), 1.8, 1e-6);
      check.near("power_mw", figure(result, "power_mw"), 6.3, 1e-6);
    }

    // Measure an early divided clock in the single-scale layout
    {
      const Result result = run(all + " --singlescale loop_early.txt");
      check.that("early div, exit status 0", result.status == 0);
      check.near("early div, mean_offset_ps", figure(result, "mean_offset_ps"), -37.0, 0.5);
      check.near("early div, static_phase_error_ps", figure(result, "static_phase_error_ps"), 37.0, 0.5);
      check.near("early div, lock_error_ps", figure(result, "lock_error_ps"), 37.0, 1.0);
    }

    // Read the committed ngspice files
    for (const std::string name : {"ref_div_pairs", "ref_div_single"}) {
      const Result result = run("--vdd 1.8 --cycles 4 --ref 'v(ref)' --div 'v(div)' --supply load:'v(vdd)':'i(vsupply)' '" +
                                cases + "/" + name + ".txt'");
      check.that(name + ", exit status 0", result.status == 0);
      check.near(name + ", mean_offset_ps", figure(result, "mean_offset_ps"), 37.0, 0.01);
      check.near(name + ", lock_error_ps", figure(result, "lock_error_ps"), 37.0, 0.01);
      check.near(name + ", power_mw", figure(result, "power_mw"), 3.6, 1e-6);
    }
    {
      const Result result = run("--vdd 1.8 --cycles 4 --ref 1 --div 2 '" + cases + "/ref_div_plain.txt'");
      check.that("ref_div_plain by vector number, exit status 0", result.status == 0);
      check.near("ref_div_plain, mean_offset_ps", figure(result, "mean_offset_ps"), 37.0, 0.01);
    }

    // Fail on bad input
    expect_failure(check, "missing file", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' no_such_file.txt", 1,
                   "cannot open");
    expect_failure(check, "missing vector", "--vdd 1.8 --ref 'v(ref)' --div 'v(nothing)' loop_late.txt", 1,
                   "no vector 'v(nothing)'");
    expect_failure(check, "window longer than the record",
                   "--vdd 1.8 --cycles 40 --ref 'v(ref)' --div 'v(div)' loop_late.txt", 1, "too few");
    expect_failure(check, "spur window longer than the record",
                   "--vdd 1.8 --spur-cycles 40 --ref 'v(ref)' --clock 'v(ph0)' loop_late.txt", 1, "too few");

    const std::string good = read_text("loop_late.txt");
    std::string garbled = good;
    garbled.replace(good.find('\n', good.size() / 2) + 2, 3, "x.y");
    write_text("garbled.txt", garbled);
    expect_failure(check, "garbled row", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' garbled.txt", 1,
                   "is not a number");

    write_text("truncated.txt", good.substr(0, good.size() / 2 + 37));
    expect_failure(check, "truncated file", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' truncated.txt", 1,
                   "truncated");

    write_text("backward.txt", " time v(ref)\n 0.0 0.0\n 2e-9 1.8\n 1e-9 0.0\n");
    expect_failure(check, "time going back", "--vdd 1.8 --ref 'v(ref)' --div 'v(ref)' backward.txt", 1,
                   "does not increase");

    write_text("nan.txt", " time v(ref)\n 0.0 0.0\n 1e-9 nan\n 2e-9 0.0\n");
    expect_failure(check, "NaN value", "--vdd 1.8 --ref 'v(ref)' --div 'v(ref)' nan.txt", 1, "not finite");

    expect_failure(check, "reversed supply current", "--vdd 1.8 --ref 'v(ref)' --supply bias:'v(vdd)':'i(vsense)' loop_late.txt",
                   1, "delivers no power");

    // Fail on bad usage
    expect_failure(check, "no --vdd", "--ref 'v(ref)' --div 'v(div)' loop_late.txt", 2, "--vdd is required");
    expect_failure(check, "nothing to measure", "--vdd 1.8 --ref 'v(ref)' loop_late.txt", 2, "nothing to measure");
    expect_failure(check, "unknown option", "--vdd 1.8 --ref 'v(ref)' --dvi 'v(div)' loop_late.txt", 2,
                   "unknown option");
    expect_failure(check, "bad supply", "--vdd 1.8 --ref 'v(ref)' --supply ring loop_late.txt", 2, "NAME:VVEC:IVEC");
    expect_failure(check, "supply named twice",
                   "--vdd 1.8 --ref 'v(ref)' --supply a:'v(vdd)':'i(vring)' --supply a:'v(vdd)':'i(vpump)' loop_late.txt",
                   2, "given twice");
  });
}
