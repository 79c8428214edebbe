// Phase spacing tool tests
#include <sys/wait.h>

#include <array>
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

std::string tool;

struct Result {
  int status = -1;
  std::string out;
  std::string err;
  std::map<std::string, double> figures;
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

Result run(const std::string& arguments) {
  const std::string command = "'" + tool + "' " + arguments + " >phases_out.txt 2>phases_err.txt";
  std::printf("phases_cli: running slarix-phases %s\n", arguments.c_str());
  std::fflush(stdout);
  const int raw = std::system(command.c_str());
  Result result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.out = read_text("phases_out.txt");
  result.err = read_text("phases_err.txt");
  const std::regex figure(R"(^([a-z0-9_]+) = (-?[0-9][0-9.]*(e[-+][0-9]+)?)$)");
  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_match(line, match, figure)) result.figures[match[1]] = std::stod(match[2]);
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
  check.that(what + ", exit status " + std::to_string(status), result.status == status);
  check.that(what + ", says '" + message + "'", result.err.find(message) != std::string::npos);
  check.that(what + ", prints no figure", result.out.empty());
}

// Eight outputs of the given period, output k late by offsets[k], and the
// ring's differential nodes, node k late by ring_offsets[k], from 1 ns for
// the given cycles. Names in order lists which column carries each vector.
void write_phases(const std::string& path, double period, const std::array<double, 8>& offsets,
                  const std::array<double, 8>& ring_offsets, std::size_t cycles,
                  const std::vector<std::string>& names) {
  const double end = 1e-9 + period * (static_cast<double>(cycles) + 1.5);
  const std::vector<double> time = test::time_grid(end, 12e-12, 7);
  std::vector<test::Column> columns;
  for (std::size_t group = 0; group < 2; ++group) {
    for (std::size_t k = 0; k < 8; ++k) {
      const double offset = group == 0 ? offsets[k] : ring_offsets[k];
      std::vector<double> rising;
      std::vector<double> falling;
      for (std::size_t i = 0; i <= cycles + 1; ++i) {
        const double edge = 1e-9 + period * (static_cast<double>(i) + static_cast<double>(k) / 8.0) + offset;
        if (edge + 0.5 * period < end - 40e-12) {
          rising.push_back(edge);
          falling.push_back(edge + 0.5 * period);
        }
      }
      if (group == 0) {
        columns.push_back({names[k], test::clock_wave(time, rising, falling, 1.8, 80e-12)});
      } else {
        std::vector<double> values = test::clock_wave(time, rising, falling, 1.2, 200e-12);
        for (double& value : values) value -= 0.6;
        columns.push_back({names[8 + k], values});
      }
    }
  }
  test::write_wrdata(path, time, columns, measure::Layout::SingleScale, true);
}

std::vector<std::string> plain_names() {
  std::vector<std::string> names;
  for (int k = 0; k < 8; ++k) names.push_back("phase" + std::to_string(k));
  for (int k = 0; k < 8; ++k) names.push_back("ring" + std::to_string(k));
  return names;
}

const std::string good_log =
    "Netlist loading time= 2.5\n"
    "Subckt and Param expansion time= 1\n"
    "Netlist parsing time= 0.5\n"
    "Total analysis time (seconds) = 60.25\n";

}  // namespace

int main(int argc, char** argv) {
  test::Checks check("phases_cli");
  if (argc != 2) {
    std::printf("phases_cli: FAIL needs the tool\n");
    return 1;
  }
  tool = argv[1];
  return test::run_suite(check, [&] {
    write_text("good.log", good_log);
    write_text("short.log", "Netlist loading time= 2.5\nSubckt and Param expansion time= 1\nNetlist parsing time= 0.5\n");

    // Measure a known record at 801.6 MHz
    const double period = 1.0 / 801.6e6;
    const std::array<double, 8> offsets{0, 0, 3.0e-12, 1.0e-12, 0, -1.0e-12, 0, 0};
    const std::array<double, 8> ring_offsets{0, 0, 0, 0, 0, 0, 2.0e-12, 0};
    write_phases("known.dat", period, offsets, ring_offsets, 10, plain_names());
    {
      const Result result = run("--vdd 1.8 --ring ring --log good.log known.dat");
      const double scale = 1.25e-9 / period;
      check.that("known record, exit status 0 (" + result.err + ")", result.status == 0);
      check.near("frequency, MHz", figure(result, "frequency_mhz"), 801.6, 0.01);
      check.near("frequency offset, %", figure(result, "frequency_offset_pct"), 0.2, 0.002);
      check.near("spacing 1 error, ps", figure(result, "spacing1_error_ps"), 3.0 * scale, 0.05);
      check.near("spacing 2 error, ps", figure(result, "spacing2_error_ps"), -2.0 * scale, 0.05);
      check.near("spacing 3 error, ps", figure(result, "spacing3_error_ps"), -1.0 * scale, 0.05);
      check.near("spacing 4 error, ps", figure(result, "spacing4_error_ps"), -1.0 * scale, 0.05);
      check.near("spacing 5 error, ps", figure(result, "spacing5_error_ps"), 1.0 * scale, 0.05);
      check.near("spacing 7 error, ps", figure(result, "spacing7_error_ps"), 0.0, 0.05);
      check.near("worst spacing error, ps", figure(result, "spacing_error_ps"), 3.0 * scale, 0.05);
      check.near("worst spacing is spacing 1", figure(result, "worst_spacing"), 1.0, 0.0);
      check.near("ring spacing error, ps", figure(result, "ring_spacing_error_ps"), 2.0 * scale, 0.05);
      check.near("ring worst spacing is spacing 5", figure(result, "ring_worst_spacing"), 5.0, 0.0);
      check.near("CPU seconds", figure(result, "cpu_s"), 64.25, 1e-9);
    }

    // Measure only from the time that the log names, past a first part with other spacings
    {
      std::array<double, 8> early = offsets;
      early[4] = 20e-12;
      write_phases("early.dat", period, early, ring_offsets, 4, plain_names());
      write_phases("late.dat", period, offsets, ring_offsets, 12, plain_names());
      std::string text = read_text("early.dat");
      const std::string late = read_text("late.dat");
      const std::string late_rows = late.substr(late.find('\n') + 1);
      std::istringstream rows(late_rows);
      std::string row;
      const double shift = 1e-9 + period * 5.5;
      while (std::getline(rows, row)) {
        std::istringstream fields(row);
        double time = 0.0;
        fields >> time;
        if (time < 1e-9 + 2 * period) continue;
        char stamp[40];
        std::snprintf(stamp, sizeof stamp, "% .8e", time + shift);
        text += stamp + row.substr(row.find(' ', 2));
        text += "\n";
      }
      write_text("joined.dat", text);
      char start[64];
      std::snprintf(start, sizeof start, "measure_from = %.6e\n", shift + 1e-9 + 2.5 * period);
      write_text("from.log", good_log + start);
      write_text("from_bad.log", good_log + "measure_from = soon\n");

      const Result late_only = run("--vdd 1.8 --log from.log --from-log joined.dat");
      const double scale = 1.25e-9 / period;
      check.that("from the log's time, exit status 0 (" + late_only.err + ")", late_only.status == 0);
      check.near("from the log's time, spacing 4 error, ps", figure(late_only, "spacing4_error_ps"), -1.0 * scale, 0.05);
      check.near("from the log's time, worst, ps", figure(late_only, "spacing_error_ps"), 3.0 * scale, 0.05);
      const Result whole = run("--vdd 1.8 --log from.log joined.dat");
      check.that("whole record, the early part shows (" + whole.err + ")",
                 whole.status != 0 || figure(whole, "spacing_error_ps") > 4.0 * scale);
      expect_failure(check, "log without measure_from", "--vdd 1.8 --log good.log --from-log joined.dat", 1,
                     "no measure_from line");
      expect_failure(check, "garbled measure_from", "--vdd 1.8 --log from_bad.log --from-log joined.dat", 1,
                     "is not a time");
      expect_failure(check, "--from-log without a log", "--vdd 1.8 --from-log joined.dat", 2, "needs --log");
    }

    // Refuse a record off frequency
    write_phases("slow.dat", 1.0 / 790e6, offsets, ring_offsets, 10, plain_names());
    expect_failure(check, "1.25 % slow", "--vdd 1.8 slow.dat", 1, "from the nominal frequency");

    // Refuse swapped outputs
    {
      std::vector<std::string> names = plain_names();
      std::swap(names[2], names[3]);
      write_phases("swapped.dat", period, offsets, ring_offsets, 10, names);
      expect_failure(check, "outputs 2 and 3 swapped", "--vdd 1.8 swapped.dat", 1, "out of order");
    }

    // Refuse a missing vector
    {
      std::vector<std::string> names = plain_names();
      names[5] = "other5";
      write_phases("missing.dat", period, offsets, ring_offsets, 10, names);
      expect_failure(check, "no phase5", "--vdd 1.8 missing.dat", 1, "phase5");
    }

    // Refuse a garbled, a headless and an absent file
    {
      std::string text = read_text("known.dat");
      const std::size_t row = text.find('\n', text.find('\n', text.size() / 2) + 1);
      text.replace(row + 1, 3, "x.y");
      write_text("garbled.dat", text);
      expect_failure(check, "garbled row", "--vdd 1.8 garbled.dat", 1, "not a number");

      std::string headless = read_text("known.dat");
      headless.erase(0, headless.find('\n') + 1);
      write_text("headless.dat", headless);
      expect_failure(check, "no header line", "--vdd 1.8 headless.dat", 1, "no header line");

      expect_failure(check, "no such file", "--vdd 1.8 absent.dat", 1, "cannot open");
    }

    // Refuse a log without the CPU count, and a missing log
    expect_failure(check, "log without analysis time", "--vdd 1.8 --log short.log known.dat", 1,
                   "no total analysis time");
    expect_failure(check, "absent log", "--vdd 1.8 --log absent.log known.dat", 1, "cannot open ngspice log");

    // Refuse bad usage
    expect_failure(check, "no supply", "known.dat", 2, "--vdd is required");
    expect_failure(check, "no file", "--vdd 1.8", 2, "no waveform file");
    expect_failure(check, "unknown option", "--vdd 1.8 --cycles 3 known.dat", 2, "unknown option");
  });
}
