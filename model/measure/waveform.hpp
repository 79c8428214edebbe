// Waveform file reader
#pragma once

#include <cstddef>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace slarix::measure {

class MeasureError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// ngspice wrdata writes a time column beside every vector unless
// wr_singlescale is set, in which case one time column leads the row.
// In the file of an AC sweep the scale is frequency, which a trace holds
// as its time.
enum class Layout { Pairs, SingleScale };

struct Trace {
  std::string name;
  std::vector<double> time;
  std::vector<double> value;

  double start() const { return time.front(); }
  double end() const { return time.back(); }
};

class WaveformFile {
 public:
  // Without a header line the layout defaults to pairs. With one, the
  // header decides, and a requested layout that disagrees is an error.
  static WaveformFile read(const std::string& path, std::optional<Layout> layout);

  const Trace& trace(const std::string& key) const;

  Layout layout() const { return layout_; }
  bool has_header() const { return has_header_; }
  std::size_t rows() const { return rows_; }
  std::size_t vectors() const { return traces_.size(); }

 private:
  std::string path_;
  Layout layout_ = Layout::Pairs;
  bool has_header_ = false;
  std::size_t rows_ = 0;
  std::vector<Trace> traces_;
};

}  // namespace slarix::measure
