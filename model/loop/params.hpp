// Loop model parameter and noise files
#pragma once

#include <array>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace slarix::loop {

class ModelError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

constexpr int band_count = 32;

struct Parameters {
  std::string corner;
  double vdd = 0.0;
  double ref_hz = 0.0;
  double vmid = 0.0;
  double vctrl_min = 0.0;
  double vctrl_max = 0.0;
  std::vector<double> ring_vctrl;
  std::map<int, std::vector<double>> ring_band_hz;
  double ring_pole_hz = 0.0;
  std::vector<double> pump_vctrl;
  std::vector<double> pump_up;
  std::vector<double> pump_dn;
  double pfd_reset = 0.0;
  double pfd_window = 0.0;
  double divider_delay = 0.0;
  int divider_first_count = 0;
  double filter_r = 0.0;
  double filter_c1 = 0.0;
  double filter_c2 = 0.0;
  double bias_start = 0.0;
  double tail_start = 0.0;
};

enum class NoiseKind { OutputPhase, TailCurrent, NodeCurrent, PumpCurrent, FilterVoltage, InputTime, OutputTime };

struct NoiseSource {
  std::string name;
  NoiseKind kind;
  std::vector<double> density;
};

struct NoiseFile {
  std::string corner;
  double carrier_hz = 0.0;
  double ring_isf_rms = 0.0;
  double ring_qmax = 0.0;
  double tail_gain_hz_per_a = 0.0;
  std::vector<double> offsets_hz;
  std::vector<NoiseSource> sources;
};

// Read and check a file, throwing ModelError with the file name and line
Parameters read_parameters(const std::string& path);
NoiseFile read_noise(const std::string& path);

// Same, from text already in memory
Parameters parse_parameters(const std::string& text, const std::string& origin);
NoiseFile parse_noise(const std::string& text, const std::string& origin);

const char* kind_name(NoiseKind kind);

}  // namespace slarix::loop
