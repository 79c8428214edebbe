// Waveform file reader
#include "measure/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <utility>

namespace slarix::measure {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::istringstream stream(line);
  std::string field;
  while (stream >> field) fields.push_back(field);
  return fields;
}

bool parse_number(const std::string& text, double& value) {
  const char* begin = text.c_str();
  char* end = nullptr;
  value = std::strtod(begin, &end);
  return end != begin && *end == '\0';
}

// The scale of a transient (time) or of an AC or noise sweep (frequency)
bool is_scale(const std::string& name) {
  const std::string scale = lower(name);
  return scale == "time" || scale == "frequency";
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r'; }

// Parse a row of numbers in place, returning false on anything unusual so
// that the slow path can name the fault
bool parse_row(const std::string& line, std::vector<double>& values) {
  values.clear();
  const char* cursor = line.c_str();
  while (true) {
    while (is_blank(*cursor)) ++cursor;
    if (*cursor == '\0') return true;
    char* end = nullptr;
    const double value = std::strtod(cursor, &end);
    if (end == cursor || !(*end == '\0' || is_blank(*end)) || !std::isfinite(value)) return false;
    values.push_back(value);
    cursor = end;
  }
}

std::string where(const std::string& path, std::size_t line) {
  return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

WaveformFile WaveformFile::read(const std::string& path, std::optional<Layout> layout) {
  std::ifstream stream(path);
  if (!stream) throw MeasureError("cannot open waveform file " + path);

  WaveformFile file;
  file.path_ = path;

  std::vector<std::string> header;
  std::vector<std::vector<double>> columns;
  std::size_t width = 0;
  std::size_t line_number = 0;
  std::string line;
  std::vector<double> values;

  // Read rows
  while (std::getline(stream, line)) {
    ++line_number;
    if (width != 0 && parse_row(line, values) && values.size() == width) {
      for (std::size_t c = 0; c < width; ++c) columns[c].push_back(values[c]);
      continue;
    }

    const std::vector<std::string> fields = split(line);
    if (fields.empty()) continue;

    if (width == 0 && header.empty() && is_scale(fields.front())) {
      header = fields;
      width = fields.size();
      columns.assign(width, {});
      continue;
    }

    if (width == 0) {
      width = fields.size();
      columns.assign(width, {});
    }
    if (fields.size() != width) {
      throw MeasureError(where(path, line_number) + "has " + std::to_string(fields.size()) +
                         " fields where " + std::to_string(width) +
                         " are expected (truncated or garbled row)");
    }

    for (std::size_t c = 0; c < width; ++c) {
      double value = 0.0;
      if (!parse_number(fields[c], value)) {
        throw MeasureError(where(path, line_number) + "field " + std::to_string(c + 1) + " ('" +
                           fields[c] + "') is not a number");
      }
      if (!std::isfinite(value)) {
        throw MeasureError(where(path, line_number) + "field " + std::to_string(c + 1) +
                           " is not finite (" + fields[c] + ")");
      }
      columns[c].push_back(value);
    }
  }

  if (stream.bad()) throw MeasureError(path + ": read error after line " + std::to_string(line_number));
  if (columns.empty() || columns.front().empty()) {
    throw MeasureError(path + ": holds no data rows");
  }

  // Catch a cut inside the last field, which still parses as a number
  std::ifstream tail(path, std::ios::binary | std::ios::ate);
  char last = '\n';
  if (tail.tellg() > 0) {
    tail.seekg(-1, std::ios::end);
    tail.get(last);
  }
  if (last != '\n') {
    throw MeasureError(path + ": last line has no line end, so the file is truncated");
  }

  file.rows_ = columns.front().size();
  file.has_header_ = !header.empty();

  // Settle the layout
  Layout chosen = layout.value_or(Layout::Pairs);
  if (file.has_header_) {
    Layout from_header = Layout::SingleScale;
    if (width == 2) {
      from_header = chosen;
    } else if (width % 2 == 0 && lower(header[2]) == lower(header[0])) {
      from_header = Layout::Pairs;
    }
    if (layout && *layout != from_header) {
      throw MeasureError(path + ": header line shows the " +
                         (from_header == Layout::Pairs ? "paired" : "single-scale") +
                         " layout, which disagrees with the layout requested");
    }
    chosen = from_header;
    for (std::size_t c = 0; c < width; ++c) {
      const bool time_column = c == 0 || (chosen == Layout::Pairs && c % 2 == 0);
      if (time_column != (lower(header[c]) == lower(header[0]))) {
        throw MeasureError(path + ": header field " + std::to_string(c + 1) + " ('" + header[c] +
                           "') does not fit the layout");
      }
    }
  }
  file.layout_ = chosen;

  if (width < 2) throw MeasureError(path + ": needs a time column and at least one vector");
  if (chosen == Layout::Pairs && width % 2 != 0) {
    throw MeasureError(path + ": " + std::to_string(width) +
                       " columns cannot be time and value pairs (single-scale file?)");
  }

  // Build traces
  const std::size_t count = chosen == Layout::Pairs ? width / 2 : width - 1;
  for (std::size_t k = 0; k < count; ++k) {
    const std::size_t time_column = chosen == Layout::Pairs ? 2 * k : 0;
    const std::size_t value_column = chosen == Layout::Pairs ? 2 * k + 1 : k + 1;
    Trace trace;
    trace.name = file.has_header_ ? header[value_column] : std::to_string(k + 1);
    trace.time = chosen == Layout::Pairs ? std::move(columns[time_column]) : columns[time_column];
    trace.value = std::move(columns[value_column]);
    file.traces_.push_back(std::move(trace));
  }

  // Check time order
  for (const Trace& trace : file.traces_) {
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
      if (!(trace.time[i] > trace.time[i - 1])) {
        std::ostringstream message;
        message << path << ": time of vector '" << trace.name << "' does not increase at data row "
                << i + 1 << " (" << trace.time[i - 1] << " s then " << trace.time[i] << " s)";
        throw MeasureError(message.str());
      }
    }
  }

  return file;
}

const Trace& WaveformFile::trace(const std::string& key) const {
  // Match a header name
  if (has_header_) {
    const Trace* found = nullptr;
    for (const Trace& trace : traces_) {
      if (lower(trace.name) != lower(key)) continue;
      if (found) throw MeasureError(path_ + ": vector name '" + key + "' occurs more than once");
      found = &trace;
    }
    if (found) return *found;
  }

  // Fall back to a vector number
  const bool numeric =
      !key.empty() && std::all_of(key.begin(), key.end(), [](unsigned char c) { return std::isdigit(c); });
  if (numeric) {
    const unsigned long index = std::strtoul(key.c_str(), nullptr, 10);
    if (index >= 1 && index <= traces_.size()) return traces_[index - 1];
  }

  std::string names;
  for (const Trace& trace : traces_) names += (names.empty() ? "" : " ") + trace.name;
  throw MeasureError(path_ + ": no vector '" + key + "' (vectors: " + names + ")" +
                     (has_header_ ? "" : "; without a header line, name vectors by number from 1"));
}

}  // namespace slarix::measure
