// Loop model parameter and noise files
#include "loop/params.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace slarix::loop {

namespace {

struct Entry {
  std::string text;
  int line = 0;
};

using Entries = std::map<std::string, Entry>;

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

bool valid_key(const std::string& key) {
  if (key.empty()) return false;
  for (const char letter : key) {
    if (!(std::islower(static_cast<unsigned char>(letter)) || std::isdigit(static_cast<unsigned char>(letter)) ||
          letter == '_')) {
      return false;
    }
  }
  return true;
}

// Split the file into key = value entries
Entries split_lines(const std::string& text, const std::string& origin) {
  Entries entries;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    const std::string line = trim(raw);
    if (line.empty() || line[0] == '#') continue;

    const auto equals = line.find('=');
    const std::string where = origin + ":" + std::to_string(number);
    if (equals == std::string::npos) throw ModelError(where + ": expected 'key = value', got '" + line + "'");
    const std::string key = trim(line.substr(0, equals));
    const std::string value = trim(line.substr(equals + 1));
    if (!valid_key(key)) throw ModelError(where + ": '" + key + "' is not a key");
    if (value.empty()) throw ModelError(where + ": " + key + " has no value");
    if (entries.count(key)) {
      throw ModelError(where + ": " + key + " is given twice (first on line " + std::to_string(entries[key].line) + ")");
    }
    entries[key] = {value, number};
  }
  if (entries.empty()) throw ModelError(origin + ": no entries");
  return entries;
}

class Reader {
 public:
  Reader(Entries entries, std::string origin) : entries_(std::move(entries)), origin_(std::move(origin)) {}

  std::string text(const std::string& key) {
    const Entry& entry = find(key);
    if (entry.text.find_first_of(" \t") != std::string::npos) {
      throw ModelError(where(entry) + ": " + key + " must be one word, got '" + entry.text + "'");
    }
    return entry.text;
  }

  std::vector<double> list(const std::string& key) {
    const Entry& entry = find(key);
    std::istringstream stream(entry.text);
    std::vector<double> values;
    std::string word;
    while (stream >> word) {
      char* end = nullptr;
      const double value = std::strtod(word.c_str(), &end);
      if (*end != '\0' || !std::isfinite(value)) {
        throw ModelError(where(entry) + ": " + key + " holds '" + word + "', which is not a number");
      }
      values.push_back(value);
    }
    return values;
  }

  double number(const std::string& key) {
    const std::vector<double> values = list(key);
    if (values.size() != 1) {
      throw ModelError(where(find(key)) + ": " + key + " needs one number, got " + std::to_string(values.size()));
    }
    return values[0];
  }

  double positive(const std::string& key) {
    const double value = number(key);
    if (!(value > 0.0)) throw ModelError(where(find(key)) + ": " + key + " must be positive");
    return value;
  }

  double non_negative(const std::string& key) {
    const double value = number(key);
    if (value < 0.0) throw ModelError(where(find(key)) + ": " + key + " must not be negative");
    return value;
  }

  std::vector<double> rising(const std::string& key, std::size_t minimum) {
    const std::vector<double> values = list(key);
    if (values.size() < minimum) {
      throw ModelError(where(find(key)) + ": " + key + " needs at least " + std::to_string(minimum) + " values");
    }
    for (std::size_t i = 1; i < values.size(); ++i) {
      if (!(values[i] > values[i - 1])) throw ModelError(where(find(key)) + ": " + key + " must rise");
    }
    return values;
  }

  std::vector<double> matching(const std::string& key, std::size_t length, const std::string& against) {
    const std::vector<double> values = list(key);
    if (values.size() != length) {
      throw ModelError(where(find(key)) + ": " + key + " has " + std::to_string(values.size()) + " values, " +
                       against + " has " + std::to_string(length));
    }
    return values;
  }

  bool has(const std::string& key) const { return entries_.count(key) != 0; }

  // Keys that no reader asked for
  void refuse_unused() const {
    for (const auto& [key, entry] : entries_) {
      if (!used_.count(key)) throw ModelError(where(entry) + ": unknown key " + key);
    }
  }

  std::vector<std::string> keys() const {
    std::vector<std::string> names;
    for (const auto& item : entries_) names.push_back(item.first);
    return names;
  }

  // A value must lie within a range around the design point
  void within(const std::string& key, double value, double low, double high, const std::string& reason) const {
    if (value >= low && value <= high) return;
    std::ostringstream text;
    text << where(key) << ": " << key << " = " << value << " lies outside " << low << " to " << high << ", " << reason;
    throw ModelError(text.str());
  }

  std::string where(const Entry& entry) const { return origin_ + ":" + std::to_string(entry.line); }
  std::string where(const std::string& key) const { return where(find_const(key)); }

 private:
  const Entry& find(const std::string& key) {
    auto item = entries_.find(key);
    if (item == entries_.end()) throw ModelError(origin_ + ": missing key " + key);
    used_.insert(key);
    return item->second;
  }

  const Entry& find_const(const std::string& key) const { return entries_.at(key); }

  Entries entries_;
  std::string origin_;
  std::set<std::string> used_;
};

std::string read_text(const std::string& path) {
  std::ifstream stream(path);
  if (!stream) throw ModelError(path + ": cannot open");
  std::stringstream text;
  text << stream.rdbuf();
  return text.str();
}

bool parse_band_key(const std::string& key, int& band) {
  const std::string head = "ring_band_";
  const std::string tail = "_hz";
  if (key.size() <= head.size() + tail.size() || key.compare(0, head.size(), head) != 0 ||
      key.compare(key.size() - tail.size(), tail.size(), tail) != 0) {
    return false;
  }
  const std::string digits = key.substr(head.size(), key.size() - head.size() - tail.size());
  if (digits.empty() || digits.size() > 2) return false;
  for (const char digit : digits) {
    if (!std::isdigit(static_cast<unsigned char>(digit))) return false;
  }
  band = std::stoi(digits);
  return band < band_count;
}

struct KindSuffix {
  const char* suffix;
  NoiseKind kind;
};

constexpr KindSuffix kind_suffixes[] = {
    {"_output_phase", NoiseKind::OutputPhase},     {"_tail_current", NoiseKind::TailCurrent},
    {"_node_current", NoiseKind::NodeCurrent},     {"_pump_current", NoiseKind::PumpCurrent},
    {"_filter_voltage", NoiseKind::FilterVoltage}, {"_input_time", NoiseKind::InputTime},
    {"_output_time", NoiseKind::OutputTime},
};

// Refuse values that no Slarix block can give, so that a swapped or mis-scaled figure fails
// here rather than as a plausible lock time or jitter
void check_design(const Reader& reader, const Parameters& params) {
  reader.within("vdd_v", params.vdd, 1.71 - 1e-6, 1.89 + 1e-6, "the supply is 1.8 V within 5 %");
  reader.within("ref_hz", params.ref_hz, 45e6, 55e6, "the counts and windows of the logic are set for a 50 MHz reference");
  reader.within("vmid_v", params.vmid / params.vdd, 0.40, 0.55,
                "as a share of vdd_v, because the bias holds vctrl at 0.47 vdd");
  if (!(params.vctrl_min < params.vmid && params.vmid < params.vctrl_max)) {
    throw ModelError(reader.where("vmid_v") + ": vmid_v must lie inside the control window, where the search holds vctrl");
  }

  // Ring from the lowest band at 0.40 V to the highest at 1.30 V, over every corner and crossing
  for (const auto& [band, row] : params.ring_band_hz) {
    const std::string key = "ring_band_" + std::to_string(band) + "_hz";
    for (const double value : row) reader.within(key, value, 100e6, 3e9, "the ring's range is about 200 MHz to 1.7 GHz");
    if (!(row.back() > row.front())) throw ModelError(reader.where(key) + ": " + key + " must rise with vctrl");
  }
  for (auto lower = params.ring_band_hz.begin(), upper = std::next(lower); upper != params.ring_band_hz.end();
       ++lower, ++upper) {
    for (std::size_t i = 0; i < params.ring_vctrl.size(); ++i) {
      if (!(upper->second[i] > lower->second[i])) {
        const std::string key = "ring_band_" + std::to_string(upper->first) + "_hz";
        throw ModelError(reader.where(key) + ": " + key + " must run faster than band " + std::to_string(lower->first) +
                         " at every voltage, because a set band bit removes its bank units");
      }
    }
  }
  reader.within("ring_pole_hz", params.ring_pole_hz, 10e6, 1e9,
                "the converter pole must sit well above the 2 to 3 MHz crossover (design 33 to 58 MHz)");

  // Pump at vmid, 45 uA by design
  const auto at_vmid = [&](const std::vector<double>& values) {
    std::size_t nearest = 0;
    for (std::size_t i = 1; i < params.pump_vctrl.size(); ++i) {
      if (std::abs(params.pump_vctrl[i] - params.vmid) < std::abs(params.pump_vctrl[nearest] - params.vmid)) nearest = i;
    }
    return values[nearest];
  };
  const double up = at_vmid(params.pump_up);
  const double down = at_vmid(params.pump_dn);
  reader.within("pump_up_a", up, 15e-6, 135e-6, "near vmid, within a factor of 3 of the 45 uA design current");
  reader.within("pump_dn_a", down, 15e-6, 135e-6, "near vmid, within a factor of 3 of the 45 uA design current");
  reader.within("pump_dn_a", down / up, 0.8, 1.25, "as a share of pump_up_a near vmid, because the replica amplifier matches them");

  // Detector: the window is the narrower side's edge plus the reset pulse
  reader.within("pfd_reset_s", params.pfd_reset, 0.3e-9, 2.4e-9,
                "the reset pulse is 0.5 to 1.2 ns over the corners so that the pump opens fully");
  reader.within("pfd_window_s", params.pfd_window, 0.5e-9, 5e-9,
                "the lock window must stay well inside the 20 ns reference period");
  if (!(params.pfd_window > params.pfd_reset)) {
    throw ModelError(reader.where("pfd_window_s") + ": pfd_window_s must exceed pfd_reset_s, because the window is the "
                     "reset pulse plus the phase error that inwin still accepts");
  }

  // Divider at N = 16 from an enable in the low half of the clock
  reader.within("divider_delay_s", params.divider_delay, 0.1e-9, 1.5e-9, "the divider and detector buffer take 0.3 to 0.6 ns");
  reader.within("divider_first_count", params.divider_first_count, 17, 18,
                "the TSPC divider gives its first edge N + 1 or N + 2 ring edges after its enable");

  // Filter of 12 kOhm, 30 pF and 0.8 pF, with the corners' spread of res_high_po and cap_mim_m3_1 inside a factor of 3
  reader.within("filter_r_ohm", params.filter_r, 4e3, 36e3, "within a factor of 3 of 12 kOhm");
  reader.within("filter_c1_f", params.filter_c1, 10e-12, 90e-12, "within a factor of 3 of 30 pF");
  reader.within("filter_c2_f", params.filter_c2, 0.27e-12, 2.4e-12, "within a factor of 3 of 0.8 pF");
  reader.within("filter_c1_f", params.filter_c1 / params.filter_c2, 10, 1e3,
                "as a multiple of filter_c2_f, because below 10 the filter's zero and pole leave less than 50 degrees of margin");

  // Start-ups end within the sequencer's 64-cycle precharge
  const double wait = 64.0 / params.ref_hz;
  reader.within("bias_start_s", params.bias_start, 0.0, wait, "the ring is enabled 64 reference cycles after the bias");
  reader.within("tail_start_s", params.tail_start, 0.0, wait, "the search's first count window is 64 reference cycles");
}

}  // namespace

const char* kind_name(NoiseKind kind) {
  for (const KindSuffix& item : kind_suffixes) {
    if (item.kind == kind) return item.suffix + 1;
  }
  return "unknown";
}

Parameters parse_parameters(const std::string& text, const std::string& origin) {
  Reader reader(split_lines(text, origin), origin);
  Parameters params;

  params.corner = reader.text("corner");
  params.vdd = reader.positive("vdd_v");
  params.ref_hz = reader.positive("ref_hz");
  params.vmid = reader.positive("vmid_v");
  params.vctrl_min = reader.non_negative("vctrl_min_v");
  params.vctrl_max = reader.positive("vctrl_max_v");
  if (!(params.vctrl_min < params.vctrl_max)) throw ModelError(origin + ": vctrl_min_v must lie below vctrl_max_v");
  if (!(params.vmid < params.vdd)) throw ModelError(origin + ": vmid_v must lie below vdd_v");

  // Ring table
  params.ring_vctrl = reader.rising("ring_vctrl_v", 2);
  for (const std::string& key : reader.keys()) {
    int band = 0;
    if (!parse_band_key(key, band)) continue;
    std::vector<double> row = reader.matching(key, params.ring_vctrl.size(), "ring_vctrl_v");
    for (const double value : row) {
      if (!(value > 0.0)) throw ModelError(reader.where(key) + ": " + key + " must be positive");
    }
    params.ring_band_hz[band] = row;
  }
  if (params.ring_band_hz.empty()) {
    throw ModelError(origin + ": the ring table needs a ring_band_B_hz line");
  }
  params.ring_pole_hz = reader.positive("ring_pole_hz");

  // Pump table
  params.pump_vctrl = reader.rising("pump_vctrl_v", 1);
  params.pump_up = reader.matching("pump_up_a", params.pump_vctrl.size(), "pump_vctrl_v");
  params.pump_dn = reader.matching("pump_dn_a", params.pump_vctrl.size(), "pump_vctrl_v");
  for (std::size_t i = 0; i < params.pump_vctrl.size(); ++i) {
    if (params.pump_up[i] < 0.0 || params.pump_dn[i] < 0.0) {
      throw ModelError(origin + ": pump_up_a and pump_dn_a must not be negative");
    }
  }

  // Detector, divider, filter and start-up
  params.pfd_reset = reader.non_negative("pfd_reset_s");
  params.pfd_window = reader.positive("pfd_window_s");
  params.divider_delay = reader.non_negative("divider_delay_s");
  const double first = reader.number("divider_first_count");
  if (first != std::floor(first) || first < 7 || first > 1000) {
    throw ModelError(reader.where("divider_first_count") + ": divider_first_count must be a whole number from 7 to 1000");
  }
  params.divider_first_count = static_cast<int>(first);
  params.filter_r = reader.positive("filter_r_ohm");
  params.filter_c1 = reader.positive("filter_c1_f");
  params.filter_c2 = reader.positive("filter_c2_f");
  params.bias_start = reader.non_negative("bias_start_s");
  params.tail_start = reader.non_negative("tail_start_s");

  check_design(reader, params);
  reader.refuse_unused();
  return params;
}

NoiseFile parse_noise(const std::string& text, const std::string& origin) {
  Reader reader(split_lines(text, origin), origin);
  NoiseFile noise;

  noise.corner = reader.text("corner");
  noise.carrier_hz = reader.positive("carrier_hz");
  noise.ring_isf_rms = reader.non_negative("ring_isf_rms");
  noise.ring_qmax = reader.positive("ring_qmax_c");
  noise.tail_gain_hz_per_a = reader.non_negative("tail_gain_hz_per_a");
  noise.offsets_hz = reader.rising("noise_offsets_hz", 2);
  if (!(noise.offsets_hz.front() > 0.0)) throw ModelError(origin + ": noise_offsets_hz must be positive");

  // Source lines, named noise_SOURCE_KIND
  for (const std::string& key : reader.keys()) {
    if (key == "noise_offsets_hz" || key.compare(0, 6, "noise_") != 0) continue;
    const KindSuffix* found = nullptr;
    for (const KindSuffix& item : kind_suffixes) {
      const std::string suffix = item.suffix;
      if (key.size() > 6 + suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0) {
        found = &item;
      }
    }
    if (!found) throw ModelError(reader.where(key) + ": " + key + " names no known source kind");
    NoiseSource source;
    source.name = key.substr(6, key.size() - 6 - std::string(found->suffix).size());
    source.kind = found->kind;
    source.density = reader.matching(key, noise.offsets_hz.size(), "noise_offsets_hz");
    for (const double value : source.density) {
      if (value < 0.0) throw ModelError(reader.where(key) + ": " + key + " must not be negative");
    }
    for (const NoiseSource& other : noise.sources) {
      if (other.name == source.name) throw ModelError(reader.where(key) + ": source " + source.name + " is given twice");
    }
    noise.sources.push_back(source);
  }
  if (noise.sources.empty()) throw ModelError(origin + ": no noise_SOURCE_KIND lines");

  reader.refuse_unused();
  return noise;
}

Parameters read_parameters(const std::string& path) { return parse_parameters(read_text(path), path); }

NoiseFile read_noise(const std::string& path) { return parse_noise(read_text(path), path); }

}  // namespace slarix::loop
