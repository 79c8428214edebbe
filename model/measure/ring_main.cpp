// Ring sweep tool
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "measure/ngspice_log.hpp"
#include "measure/options.hpp"
#include "measure/ring.hpp"
#include "measure/waveform.hpp"

namespace {

using namespace slarix::measure;

constexpr const char* usage_text = "usage: slarix-ring --vdd V [--log FILE] DIR\n";

// Sweep layout of benches/ring.sp
constexpr std::size_t band_count = 32;
constexpr std::size_t cell_count = 4;
constexpr double vctrl_low = 0.40;
constexpr double vctrl_high = 1.30;
constexpr double vmid_share = 0.47;
constexpr double target_mhz = 800.0;
constexpr double gap_from_mhz = 500.0;
constexpr double gap_to_mhz = 800.0;

// Skip the first crossing, which the start from .ic distorts, and keep five periods
constexpr std::size_t skipped_edges = 1;
constexpr std::size_t least_periods = 5;
constexpr double hysteresis = 0.1;

constexpr const char* master_current = "@m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]";
constexpr const char* ring_current = "i(vring)";
constexpr const char* tail_node = "v(xring.xcell0.tail)";

struct Options {
  std::optional<double> vdd;
  std::string log;
  std::string folder;
};

Options parse(int argc, char** argv) {
  Options options;
  CommandLine line(argc, argv, usage_text);
  while (line.next()) {
    if (line.is("--vdd")) {
      options.vdd = line.positive();
    } else if (line.is("--log")) {
      options.log = line.value();
    } else {
      line.operand(options.folder, "one folder only");
    }
  }
  if (!options.vdd) throw UsageError("--vdd is required");
  if (options.folder.empty()) throw UsageError("the sweep folder is required");
  return options;
}

std::string point_path(const std::string& folder, std::size_t band, std::size_t point) {
  return folder + "/ring_" + std::to_string(band) + "_" + std::to_string(point) + ".dat";
}

struct PointWave {
  double frequency_mhz;
  double window_start;
  double window_end;
  WaveformFile file;
};

PointWave read_point(const std::string& path) {
  WaveformFile file = WaveformFile::read(path, Layout::SingleScale);
  const Trace& plus = file.trace("v(p0)");
  const Trace& minus = file.trace("v(p4)");
  const std::vector<double> edges = differential_edges(plus, minus, hysteresis);
  const double hertz = differential_frequency(plus, minus, hysteresis, skipped_edges, least_periods);
  return {hertz / 1e6, edges[skipped_edges], edges.back(), std::move(file)};
}

void print(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

int run(const Options& options) {
  const double vmid = vmid_share * *options.vdd;

  // Read every point
  std::vector<BandTuning> bands(band_count);
  for (std::size_t band = 0; band < band_count; ++band) {
    double frequency[3];
    for (std::size_t point = 0; point < 3; ++point) {
      frequency[point] = read_point(point_path(options.folder, band, point)).frequency_mhz;
    }
    bands[band] = {frequency[0], frequency[1], frequency[2]};
    std::printf("slarix-ring: band %zu at 0.40 V, %.3f V and 1.30 V: %.2f %.2f %.2f MHz\n", band, vmid,
                frequency[0], frequency[1], frequency[2]);
  }

  // Range, gaps and tuning
  const TuningFigures tuning = band_tuning(bands);
  print("f_low_mhz", lowest_frequency(bands));
  print("f_high_mhz", highest_frequency(bands));
  print("gap_mhz", widest_gap(bands, gap_from_mhz, gap_to_mhz));
  print("tuning_steps", tuning.least_range);
  print("tuning_least_band", static_cast<double>(tuning.least_band));
  print("reach_above_steps", tuning.least_above);
  print("reach_below_steps", tuning.least_below);
  print("band0_vmid_mhz", bands.front().mid);
  print("band31_vmid_mhz", bands.back().mid);

  // Band that the search picks for 800 MHz, and its gain there
  const std::size_t preset = search_band(bands, target_mhz);
  const GainPoint gain = gain_at(bands[preset], vctrl_low, vmid, vctrl_high, target_mhz);
  print("preset_band", static_cast<double>(preset));
  print("preset_vctrl_v", gain.vctrl);
  print("kvco_mhz_per_v", gain.mhz_per_v);

  // Tail against master at band 31, vmid and 1.30 V
  const char* labels[2] = {"vmid", "1v30"};
  for (std::size_t point = 1; point <= 2; ++point) {
    const PointWave wave = read_point(point_path(options.folder, band_count - 1, point));
    const double ring = average_between(wave.file.trace(ring_current), wave.window_start, wave.window_end);
    const double master = average_between(wave.file.trace(master_current), wave.window_start, wave.window_end);
    const double tail = average_between(wave.file.trace(tail_node), wave.window_start, wave.window_end);
    print(std::string("tail_ratio_") + labels[point - 1], tail_ratio(ring, master, cell_count));
    print(std::string("tail_node_") + labels[point - 1] + "_v", tail);
    print(std::string("master_current_") + labels[point - 1] + "_ua", master * 1e6);
  }

  // CPU time of the ngspice run
  if (!options.log.empty()) {
    std::ifstream stream(options.log);
    if (!stream) throw MeasureError("cannot open the ngspice log " + options.log);
    std::stringstream text;
    text << stream.rdbuf();
    print("cpu_s", ngspice_cpu_seconds(text.str()));
  }
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  return run_tool("slarix-ring", usage_text, [&] { return run(parse(argc, argv)); }, "FAILED");
}
