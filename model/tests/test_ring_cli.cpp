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

// One point as the ring bench writes it: the two nodes, the ring supply current,
// cell 0's tail node and the master's drain current
void write_point(const std::string& folder, int band, int point) {
  const double mid = mid_mhz(band);
  const double mhz = point == 0 ? 0.94 * mid : point == 1 ? mid : 1.12 * mid;
  const double frequency = mhz * 1e6;
  const std::vector<double> time = test::time_grid(12.0 / frequency, 1.0 / frequency / 40.0, 100 + band * 3 + point);
  std::vector<double> plus, minus, ring, tail, master;
  for (double t : time) {
    const double swing = 0.5 * std::sin(2.0 * pi * frequency * t - 1.0);
    plus.push_back(1.2 + swing);
    minus.push_back(1.2 - swing);
    ring.push_back(-3.2e-3 * (1.0 + 0.2 * std::sin(4.0 * pi * frequency * t)));
    tail.push_back(0.35);
    master.push_back(200e-6);
  }
  const std::string path = folder + "/ring_" + std::to_string(band) + "_" + std::to_string(point) + ".dat";
  test::write_wrdata(path, time,
                     {{"v(p0)", plus},
                      {"v(p4)", minus},
                      {"i(vring)", ring},
                      {"v(xring.xcell0.tail)", tail},
                      {"@m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]", master}},
                     measure::Layout::SingleScale, true);
}

}  // namespace

int main(int argc, char** argv) {
  return test::run_tool_suite("ring_cli", "SLARIX_RING", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    // Write a whole sweep with known bands
    const std::string folder = "sweep";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directory(folder);
    for (int band = 0; band < 32; ++band) {
      for (int point = 0; point < 3; ++point) write_point(folder, band, point);
    }
    {
      std::ofstream log("run.log");
      log << "Netlist loading time= 1\nSubckt and Param expansion time= 2\nNetlist parsing time= 3\n"
             "Total analysis time (seconds) = 300\n";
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
    check.near("cpu_s", result.figures["cpu_s"], 306.0, 1e-9);
    check.that("kvco_mhz_per_v printed", result.figures.count("kvco_mhz_per_v") == 1);

    // Refuse wrong options, a missing log, point and a garbled point
    tool.expect_failure(check, "no --vdd", folder, 2, "--vdd is required");
    tool.expect_failure(check, "supply not a number", "--vdd 1.8V " + folder, 2, "--vdd needs a number greater than 0");
    tool.expect_failure(check, "supply without a value", folder + " --vdd", 2, "--vdd needs a value");
    tool.expect_failure(check, "no folder", "--vdd 1.8", 2, "the sweep folder is required");
    tool.expect_failure(check, "two folders", "--vdd 1.8 " + folder + " " + folder, 2, "one folder only");
    tool.expect_failure(check, "unknown option", "--vdd 1.8 --band 3 " + folder, 2, "unknown option --band");
    check.that("missing log fails", tool.run("--vdd 1.8 --log missing.log " + folder).status != 0);
    std::filesystem::rename(folder + "/ring_5_1.dat", "aside.dat");
    test::ToolRun missing = tool.run("--vdd 1.8 --log run.log " + folder);
    check.that("missing point fails", missing.status != 0 && missing.figures.count("f_low_mhz") == 0);
    std::filesystem::rename("aside.dat", folder + "/ring_5_1.dat");
    {
      std::ofstream garble(folder + "/ring_12_2.dat", std::ios::app);
      garble << " 1.0e-08 x 1.2 -3.2e-03 0.35 2e-04\n";
    }
    test::ToolRun garbled = tool.run("--vdd 1.8 --log run.log " + folder);
    check.that("garbled point fails", garbled.status != 0 && garbled.figures.count("f_low_mhz") == 0);
  });
}
