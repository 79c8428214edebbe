// Ring sweep tool tests
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "tool_run.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;
double mid_mhz(int band) { return 460.0 + 12.0 * band; }
double point_mhz(int band, int point, double scale = 1.0) {
  const double mid = scale * mid_mhz(band);
  return point == 0 ? 0.94 * mid : point == 1 ? mid : 1.12 * mid;
}

// One transient as the ring bench writes it: bands from first_band down to
// last_band, four periods each with a continuous phase, and a window line for
// each band over its third period (three crossings)
void write_transient(const std::string& folder, int point, int first_band, int last_band, std::string& log,
                     double scale = 1.0) {
  const std::string name = "ring_" + std::to_string(point) + "_" + std::to_string(first_band) + ".dat";
  std::vector<double> start_phase;
  std::vector<double> start_time;
  double end = 0.0;
  for (int band = first_band; band >= last_band; --band) {
    start_time.push_back(end);
    end += 4.0 / (point_mhz(band, point, scale) * 1e6);
  }
  const std::vector<double> time = test::time_grid(end, 1.0 / (point_mhz(first_band, point, scale) * 1e6) / 60.0,
                                                   100 + first_band * 3 + point);
  std::vector<double> plus, minus, ring, tail, master;
  for (double t : time) {
    std::size_t k = 0;
    while (k + 1 < start_time.size() && t >= start_time[k + 1]) ++k;
    const double frequency = point_mhz(first_band - static_cast<int>(k), point, scale) * 1e6;
    const double phase = 2.0 * pi * (4.0 * static_cast<double>(k) + frequency * (t - start_time[k])) - 1.0;
    const double swing = 0.5 * std::sin(phase);
    plus.push_back(1.2 + swing);
    minus.push_back(1.2 - swing);
    ring.push_back(-3.2e-3 * (1.0 + 0.2 * std::sin(2.0 * phase)));
    tail.push_back(0.35);
    master.push_back(200e-6);
  }
  test::write_wrdata(folder + "/" + name, time,
                     {{"v(p0)", plus},
                      {"v(p4)", minus},
                      {"i(vring)", ring},
                      {"v(xring.xcell0.tail)", tail},
                      {"@m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]", master}},
                     measure::Layout::SingleScale, true);

  // Window from a quarter period before the crossing that opens period 2 to a quarter after the one closing it
  for (int band = first_band; band >= last_band; --band) {
    const double period = 1.0 / (point_mhz(band, point, scale) * 1e6);
    const double opening = start_time[first_band - band] + (2.0 + 1.0 / (2.0 * pi)) * period;
    char line[200];
    std::snprintf(line, sizeof line, "ring window: band %d point %d file %s from %.6E to %.6E\n", band, point,
                  name.c_str(), opening - 0.125 * period, opening + 1.125 * period);
    log += line;
  }
}

}  // namespace

int main(int argc, char** argv) {
  return test::run_tool_suite("ring_cli", "SLARIX_RING", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    // Write a whole sweep with known bands, in two transients a point
    const std::string folder = "sweep";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directory(folder);
    std::string log = "ring bench at vdd = 1.8 V\ncrossing = 1e-9\n";
    for (int point = 2; point >= 0; --point) {
      write_transient(folder, point, 31, 20, log);
      write_transient(folder, point, 19, 0, log);
    }
    {
      std::ofstream file("run.log");
      file << log << "cpu_s = 300\n";
    }

    // Read it back
    test::ToolRun result = tool.run("--vdd 1.8 --log run.log " + folder);
    check.that("exit status 0", result.status == 0);
    check.near("f_low_mhz", result.figures["f_low_mhz"], 0.94 * 460.0, 0.05);
    check.near("f_high_mhz", result.figures["f_high_mhz"], 1.12 * 832.0, 0.1);
    check.near("gap_mhz", result.figures["gap_mhz"], 0.0, 1e-9);
    check.near("tuning_steps, band 0", result.figures["tuning_steps"], 0.18 * 460.0 / 12.0, 0.01);
    check.near("band0_vmid_mhz", result.figures["band0_vmid_mhz"], 460.0, 0.05);
    check.near("band31_vmid_mhz", result.figures["band31_vmid_mhz"], 832.0, 0.1);
    check.near("preset_band", result.figures["preset_band"], 29.0, 1e-9);
    check.near("tail_ratio_vmid", result.figures["tail_ratio_vmid"], 4.0, 0.01);
    check.near("tail_node_1v30_v", result.figures["tail_node_1v30_v"], 0.35, 1e-6);
    check.that("kvco_mhz_per_v printed", result.figures.count("kvco_mhz_per_v") == 1);
    check.that("no cpu_s of its own", result.figures.count("cpu_s") == 0);

    // A ring too slow for 800 MHz still gives its range, and says why it has no gain
    {
      const std::string slow_folder = "slow";
      std::filesystem::remove_all(slow_folder);
      std::filesystem::create_directory(slow_folder);
      std::string slow_log;
      for (int point = 2; point >= 0; --point) write_transient(slow_folder, point, 31, 0, slow_log, 0.5);
      std::ofstream("slow.log") << slow_log;
      test::ToolRun slow = tool.run("--vdd 1.8 --log slow.log " + slow_folder);
      check.that("slow ring, exit status 0", slow.status == 0);
      check.near("slow ring, f_high_mhz", slow.figures["f_high_mhz"], 0.5 * 1.12 * 832.0, 0.1);
      check.near("slow ring, preset band 31", slow.figures["preset_band"], 31.0, 1e-9);
      check.that("slow ring, no kvco", slow.figures.count("kvco_mhz_per_v") == 0);
      check.that("slow ring, says why", slow.out.find("does not reach 800 MHz") != std::string::npos);
    }

    // Refuse wrong options, a missing log, window or point, and a garbled point
    tool.expect_failure(check, "no --vdd", "--log run.log " + folder, 2, "--vdd is required");
    tool.expect_failure(check, "supply not a number", "--vdd 1.8V --log run.log " + folder, 2,
                        "--vdd needs a number greater than 0");
    tool.expect_failure(check, "supply without a value", folder + " --vdd", 2, "--vdd needs a value");
    tool.expect_failure(check, "no log", "--vdd 1.8 " + folder, 2, "--log is required");
    tool.expect_failure(check, "no folder", "--vdd 1.8 --log run.log", 2, "the sweep folder is required");
    tool.expect_failure(check, "two folders", "--vdd 1.8 --log run.log " + folder + " " + folder, 2, "one folder only");
    tool.expect_failure(check, "unknown option", "--vdd 1.8 --band 3 " + folder, 2, "unknown option --band");
    check.that("missing log fails", tool.run("--vdd 1.8 --log missing.log " + folder).status != 0);
    auto with_log = [&](const std::string& text) {
      std::ofstream file("edited.log");
      file << text;
      return tool.run("--vdd 1.8 --log edited.log " + folder);
    };
    const std::string window_5_1 = log.substr(log.find("ring window: band 5 point 1 "));
    const std::string line_5_1 = window_5_1.substr(0, window_5_1.find('\n') + 1);
    std::string without = log;
    without.erase(without.find(line_5_1), line_5_1.size());
    test::ToolRun unnamed = with_log(without);
    check.that("missing window fails", unnamed.status != 0 && unnamed.figures.count("f_low_mhz") == 0);
    test::ToolRun doubled = with_log(log + line_5_1);
    check.that("doubled window fails", doubled.status != 0 && doubled.figures.count("f_low_mhz") == 0);
    std::string shifted = log;
    shifted.replace(shifted.find(line_5_1), line_5_1.size(),
                    "ring window: band 5 point 1 file ring_1_19.dat from 1.0E-12 to 2.0E-12\n");
    test::ToolRun empty = with_log(shifted);
    check.that("window without crossings fails", empty.status != 0 && empty.figures.count("f_low_mhz") == 0);
    std::filesystem::rename(folder + "/ring_1_19.dat", "aside.dat");
    test::ToolRun missing = tool.run("--vdd 1.8 --log run.log " + folder);
    check.that("missing transient fails", missing.status != 0 && missing.figures.count("f_low_mhz") == 0);
    std::filesystem::rename("aside.dat", folder + "/ring_1_19.dat");
    {
      std::ofstream garble(folder + "/ring_2_31.dat", std::ios::app);
      garble << " 1.0e-08 x 1.2 -3.2e-03 0.35 2e-04\n";
    }
    test::ToolRun garbled = tool.run("--vdd 1.8 --log run.log " + folder);
    check.that("garbled transient fails", garbled.status != 0 && garbled.figures.count("f_low_mhz") == 0);
  });
}
