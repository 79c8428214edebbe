// Ring sweep tool tests
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/ring.hpp"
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

// A run at one frequency, written as the deck writes its supply and temperature runs
// (p0 and p4 only), and its window over the third period
std::string steady_run(const std::string& folder, const std::string& name, double mhz) {
  const double period = 1.0 / (mhz * 1e6);
  const std::vector<double> time = test::time_grid(4.0 * period, period / 60.0, 77);
  std::vector<double> plus, minus;
  for (double t : time) {
    const double swing = 0.5 * std::sin(2.0 * pi * (t / period) - 1.0);
    plus.push_back(1.2 + swing);
    minus.push_back(1.2 - swing);
  }
  test::write_wrdata(folder + "/" + name, time, {{"v(p0)", plus}, {"v(p4)", minus}}, measure::Layout::SingleScale, true);
  const double opening = (2.0 + 1.0 / (2.0 * pi)) * period;
  char text[120];
  std::snprintf(text, sizeof text, "file %s from %.6E to %.6E\n", name.c_str(), opening - 0.125 * period,
                opening + 1.125 * period);
  return text;
}

// Band 29 of the sweep at 0.40 V and 1.30 V, moved 2 MHz for every kelvin above 27 C
double band29_low(double celsius) { return point_mhz(29, 0, 1.0) + 2.0 * (celsius - 27.0); }
double band29_high(double celsius) { return point_mhz(29, 2, 1.0) + 2.0 * (celsius - 27.0); }

// Supply and temperature runs of band 29 at vctrl, toward both ends from 27 C, each
// direction ending at its first point that misses 800 MHz
std::string extra_runs(const std::string& folder, double vctrl, double threshold_slope = -1e-3) {
  char text[200];
  std::snprintf(text, sizeof text, "ring operating point: vdd 1.8 celsius 27 threshold 0.6\nring preset: band 29 vctrl %.6f\n",
                vctrl);
  std::string log = text;
  const double supplies[2] = {1.8, 1.85};
  const double supply_mhz[2] = {800.0, 820.0};
  for (int k = 0; k < 2; ++k) {
    std::snprintf(text, sizeof text, "ring supply window: band 29 vctrl %.6f vdd %g ", vctrl, supplies[k]);
    log += text + steady_run(folder, "ring_extra_" + std::to_string(k + 1) + ".dat", supply_mhz[k]);
  }
  int count = 2;
  for (double celsius : {10.25, -6.5, -40.0, 51.5}) {
    for (double control : {1.3, 0.4}) {
      const double mhz = control > 1.0 ? band29_high(celsius) : band29_low(celsius);
      std::snprintf(text, sizeof text, "ring temperature window: band 29 vctrl %g celsius %g threshold %.6f ", control,
                    celsius, 0.6 + threshold_slope * (celsius - 27.0));
      log += text + steady_run(folder, "ring_extra_" + std::to_string(++count) + ".dat", mhz);
    }
  }
  return log;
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
    const double vmid = 0.47 * 1.8;
    const measure::GainPoint preset = measure::gain_at({point_mhz(29, 0), point_mhz(29, 1), point_mhz(29, 2)}, 0.40, vmid,
                                                       1.30, 800.0);
    const std::string sweep_log = log;
    log += extra_runs(folder, preset.vctrl);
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

    // Supply pushing of 20 MHz over 50 mV, and the band's reach from 27 C
    check.near("kvdd_mhz_per_v", result.figures["kvdd_mhz_per_v"], 400.0, 0.5);
    check.near("ripple_30dbc_mv", result.figures["ripple_30dbc_mv"], 2.0 * std::pow(10.0, -1.5) * 50.0 / 400.0 * 1e3,
               0.01);
    check.near("reach_warming_k", result.figures["reach_warming_k"], (800.0 - point_mhz(29, 0)) / 2.0, 0.05);
    check.near("reach_cooling_k", result.figures["reach_cooling_k"], (point_mhz(29, 2) - 800.0) / 2.0, 0.05);
    auto with_extra = [&](const std::string& name, const std::string& text) {
      std::ofstream(name) << sweep_log << text;
      return tool.run("--vdd 1.8 --log " + name + " " + folder);
    };

    // The deck's own pick of another band leaves the extra figures out, and says why
    {
      std::string other = extra_runs(folder, preset.vctrl);
      other.replace(other.find("ring preset: band 29"), 20, "ring preset: band 28");
      test::ToolRun moved = with_extra("moved.log", other);
      check.that("deck at band 28, exit status 0", moved.status == 0);
      check.that("deck at band 28, range still printed", moved.figures.count("f_low_mhz") == 1);
      check.that("deck at band 28, no kvdd or reach",
                 moved.figures.count("kvdd_mhz_per_v") == 0 && moved.figures.count("reach_cooling_k") == 0);
      check.that("deck at band 28, says why", moved.out.find("the deck ran band 28") != std::string::npos);
    }

    // A threshold that stays put leaves the reach out
    {
      test::ToolRun frozen = with_extra("frozen.log", extra_runs(folder, preset.vctrl, 0.0));
      check.that("frozen models, exit status 0", frozen.status == 0);
      check.that("frozen models, kvdd still printed", frozen.figures.count("kvdd_mhz_per_v") == 1);
      check.that("frozen models, no reach",
                 frozen.figures.count("reach_cooling_k") == 0 && frozen.figures.count("reach_warming_k") == 0);
      check.that("frozen models, says why", frozen.out.find("did not follow") != std::string::npos);
    }

    // A cooling run that did not settle leaves only that direction out
    {
      std::string unsettled = extra_runs(folder, preset.vctrl);
      const std::size_t from = unsettled.find("vctrl 0.4 celsius -40 ");
      const std::size_t line = unsettled.rfind('\n', from) + 1;
      unsettled.erase(line, unsettled.find('\n', from) + 1 - line);
      test::ToolRun cut = with_extra("unsettled.log", unsettled);
      check.that("unsettled run, exit status 0", cut.status == 0);
      check.that("unsettled run, no reach_cooling_k", cut.figures.count("reach_cooling_k") == 0);
      check.that("unsettled run, reach_warming_k kept", cut.figures.count("reach_warming_k") == 1);
      check.that("unsettled run, says why", cut.out.find("did not settle") != std::string::npos);
    }

    // A missing preset line, a supply window twice and a window file that is not there fail
    {
      std::string text = extra_runs(folder, preset.vctrl);
      std::string without_preset = text;
      const std::size_t at = without_preset.find("ring preset:");
      without_preset.erase(at, without_preset.find('\n', at) + 1 - at);
      test::ToolRun no_preset = with_extra("no_preset.log", without_preset);
      check.that("no preset line fails", no_preset.status != 0 && no_preset.figures.count("f_low_mhz") == 0);
      const std::size_t supply = text.find("ring supply window:");
      const std::string supply_line = text.substr(supply, text.find('\n', supply) + 1 - supply);
      test::ToolRun doubled_supply = with_extra("doubled_supply.log", text + supply_line);
      check.that("doubled supply window fails", doubled_supply.status != 0);
      std::string lost = text;
      lost.replace(lost.find("ring_extra_3.dat"), 16, "ring_extra_99.dat");
      test::ToolRun lost_file = with_extra("lost.log", lost);
      check.that("missing temperature file fails", lost_file.status != 0);
    }

    // A ring too slow for 800 MHz still gives its range, and says why it has no gain
    {
      const std::string slow_folder = "slow";
      std::filesystem::remove_all(slow_folder);
      std::filesystem::create_directory(slow_folder);
      std::string slow_log;
      for (int point = 2; point >= 0; --point) write_transient(slow_folder, point, 31, 0, slow_log, 0.5);
      slow_log += "ring operating point: vdd 1.8 celsius 27 threshold 0.6\n"
                  "ring preset: none, band 31 does not reach 800 MHz inside the control window\n";
      std::ofstream("slow.log") << slow_log;
      test::ToolRun slow = tool.run("--vdd 1.8 --log slow.log " + slow_folder);
      check.that("slow ring, exit status 0", slow.status == 0);
      check.near("slow ring, f_high_mhz", slow.figures["f_high_mhz"], 0.5 * 1.12 * 832.0, 0.1);
      check.near("slow ring, preset band 31", slow.figures["preset_band"], 31.0, 1e-9);
      check.that("slow ring, no kvco", slow.figures.count("kvco_mhz_per_v") == 0);
      check.that("slow ring, says why", slow.out.find("does not reach 800 MHz") != std::string::npos);
      check.that("slow ring, no kvdd or reach",
                 slow.figures.count("kvdd_mhz_per_v") == 0 && slow.figures.count("ripple_30dbc_mv") == 0 &&
                     slow.figures.count("reach_cooling_k") == 0 && slow.figures.count("reach_warming_k") == 0);
      check.that("slow ring, names the missing figures",
                 slow.out.find("reach_warming_k are not printed") != std::string::npos);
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
