// Phase spacing tool tests
#include <array>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "tool_run.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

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
  return test::run_tool_suite("phases_cli", "SLARIX_PHASES", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    test::write_text("good.log", good_log);
    test::write_text("short.log", "Netlist loading time= 2.5\nSubckt and Param expansion time= 1\nNetlist parsing time= 0.5\n");

    // Measure a known record at 801.6 MHz
    const double period = 1.0 / 801.6e6;
    const std::array<double, 8> offsets{0, 0, 3.0e-12, 1.0e-12, 0, -1.0e-12, 0, 0};
    const std::array<double, 8> ring_offsets{0, 0, 0, 0, 0, 0, 2.0e-12, 0};
    write_phases("known.dat", period, offsets, ring_offsets, 10, plain_names());
    {
      const test::ToolRun result = tool.run("--vdd 1.8 --ring ring --log good.log known.dat");
      const double scale = 1.25e-9 / period;
      check.that("known record, exit status 0 (" + result.err + ")", result.status == 0);
      check.near("frequency, MHz", result.figure("frequency_mhz"), 801.6, 0.01);
      check.near("frequency offset, %", result.figure("frequency_offset_pct"), 0.2, 0.002);
      check.near("spacing 1 error, ps", result.figure("spacing1_error_ps"), 3.0 * scale, 0.05);
      check.near("spacing 2 error, ps", result.figure("spacing2_error_ps"), -2.0 * scale, 0.05);
      check.near("spacing 3 error, ps", result.figure("spacing3_error_ps"), -1.0 * scale, 0.05);
      check.near("spacing 4 error, ps", result.figure("spacing4_error_ps"), -1.0 * scale, 0.05);
      check.near("spacing 5 error, ps", result.figure("spacing5_error_ps"), 1.0 * scale, 0.05);
      check.near("spacing 7 error, ps", result.figure("spacing7_error_ps"), 0.0, 0.05);
      check.near("worst spacing error, ps", result.figure("spacing_error_ps"), 3.0 * scale, 0.05);
      check.near("worst spacing is spacing 1", result.figure("worst_spacing"), 1.0, 0.0);
      check.near("ring spacing error, ps", result.figure("ring_spacing_error_ps"), 2.0 * scale, 0.05);
      check.near("ring worst spacing is spacing 5", result.figure("ring_worst_spacing"), 5.0, 0.0);
      check.that("no cpu_s of its own, the deck prints it", result.figures.count("cpu_s") == 0);
    }

    // Measure only from the time that the log names, past a first part with other spacings
    {
      std::array<double, 8> early = offsets;
      early[4] = 20e-12;
      write_phases("early.dat", period, early, ring_offsets, 4, plain_names());
      write_phases("late.dat", period, offsets, ring_offsets, 12, plain_names());
      std::string text = test::read_text("early.dat");
      const std::string late = test::read_text("late.dat");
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
      test::write_text("joined.dat", text);
      char start[64];
      std::snprintf(start, sizeof start, "measure_from = %.6e\n", shift + 1e-9 + 2.5 * period);
      test::write_text("from.log", good_log + start);
      test::write_text("from_bad.log", good_log + "measure_from = soon\n");

      const test::ToolRun late_only = tool.run("--vdd 1.8 --log from.log --from-log joined.dat");
      const double scale = 1.25e-9 / period;
      check.that("from the log's time, exit status 0 (" + late_only.err + ")", late_only.status == 0);
      check.near("from the log's time, spacing 4 error, ps", late_only.figure("spacing4_error_ps"), -1.0 * scale, 0.05);
      check.near("from the log's time, worst, ps", late_only.figure("spacing_error_ps"), 3.0 * scale, 0.05);
      const test::ToolRun whole = tool.run("--vdd 1.8 --log from.log joined.dat");
      check.that("whole record, the early part shows (" + whole.err + ")",
                 whole.status != 0 || whole.figure("spacing_error_ps") > 4.0 * scale);
      tool.expect_failure(check, "log without measure_from", "--vdd 1.8 --log good.log --from-log joined.dat", 1,
                          "no measure_from line");
      tool.expect_failure(check, "garbled measure_from", "--vdd 1.8 --log from_bad.log --from-log joined.dat", 1,
                          "is not a time");
      tool.expect_failure(check, "--from-log without a log", "--vdd 1.8 --from-log joined.dat", 2, "needs --log");
    }

    // Refuse a record off frequency
    write_phases("slow.dat", 1.0 / 790e6, offsets, ring_offsets, 10, plain_names());
    tool.expect_failure(check, "1.25 % slow", "--vdd 1.8 slow.dat", 1, "from the nominal frequency");

    // Refuse swapped outputs
    {
      std::vector<std::string> names = plain_names();
      std::swap(names[2], names[3]);
      write_phases("swapped.dat", period, offsets, ring_offsets, 10, names);
      tool.expect_failure(check, "outputs 2 and 3 swapped", "--vdd 1.8 swapped.dat", 1, "out of order");
    }

    // Refuse a missing vector
    {
      std::vector<std::string> names = plain_names();
      names[5] = "other5";
      write_phases("missing.dat", period, offsets, ring_offsets, 10, names);
      tool.expect_failure(check, "no phase5", "--vdd 1.8 missing.dat", 1, "phase5");
    }

    // Refuse a garbled, a headless and an absent file
    {
      std::string text = test::read_text("known.dat");
      const std::size_t row = text.find('\n', text.find('\n', text.size() / 2) + 1);
      text.replace(row + 1, 3, "x.y");
      test::write_text("garbled.dat", text);
      tool.expect_failure(check, "garbled row", "--vdd 1.8 garbled.dat", 1, "not a number");

      std::string headless = test::read_text("known.dat");
      headless.erase(0, headless.find('\n') + 1);
      test::write_text("headless.dat", headless);
      tool.expect_failure(check, "no header line", "--vdd 1.8 headless.dat", 1, "no header line");

      tool.expect_failure(check, "no such file", "--vdd 1.8 absent.dat", 1, "cannot open");
    }

    // Refuse a log without the measuring window's start, and a missing log
    tool.expect_failure(check, "log of loading times only", "--vdd 1.8 --log short.log --from-log known.dat", 1,
                        "no measure_from line");
    tool.expect_failure(check, "absent log", "--vdd 1.8 --log absent.log known.dat", 1, "cannot open ngspice log");

    // Refuse bad usage
    tool.expect_failure(check, "no supply", "known.dat", 2, "--vdd is required");
    tool.expect_failure(check, "no file", "--vdd 1.8", 2, "no waveform file");
    tool.expect_failure(check, "unknown option", "--vdd 1.8 --cycles 3 known.dat", 2, "unknown option");
    tool.expect_failure(check, "supply not a number", "--vdd 1.8V known.dat", 2, "--vdd needs a number greater than 0");
    tool.expect_failure(check, "frequency of 0", "--vdd 1.8 --frequency 0 known.dat", 2,
                        "--frequency needs a number greater than 0");
    tool.expect_failure(check, "tolerance without a value", "--vdd 1.8 known.dat --tolerance-pct", 2,
                        "--tolerance-pct needs a value");
    tool.expect_failure(check, "two files", "--vdd 1.8 known.dat slow.dat", 2, "more than one waveform file");
  });
}
