// Synthetic wrdata files
#include "wrdata_writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>
#include <stdexcept>
#include <utility>

namespace slarix::test {

void write_wrdata(const std::string& path, const std::vector<double>& time,
                  const std::vector<Column>& columns, measure::Layout layout, bool header,
                  int digits) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  if (!file) throw std::runtime_error("cannot write " + path);
  const bool pairs = layout == measure::Layout::Pairs;
  const int field = digits + 8;

  // Write the header
  if (header) {
    std::fprintf(file, " %-*s", field - 1, "time");
    for (std::size_t c = 0; c < columns.size(); ++c) {
      if (pairs && c > 0) std::fprintf(file, " %-*s", field - 1, "time");
      std::fprintf(file, " %-*s", field - 1, columns[c].name.c_str());
    }
    std::fprintf(file, "\n");
  }

  // Write the rows
  for (std::size_t i = 0; i < time.size(); ++i) {
    std::fprintf(file, "% .*e ", digits, time[i]);
    for (std::size_t c = 0; c < columns.size(); ++c) {
      if (pairs && c > 0) std::fprintf(file, "% .*e ", digits, time[i]);
      std::fprintf(file, "% .*e ", digits, columns[c].values.at(i));
    }
    std::fprintf(file, "\n");
  }
  std::fclose(file);
}

std::vector<double> time_grid(double end, double step, std::uint32_t seed) {
  std::mt19937 generator(seed);
  std::vector<double> time{0.0};
  while (time.back() < end) {
    const double fraction = static_cast<double>(generator()) / 4294967296.0;
    time.push_back(std::min(end, time.back() + step * (0.6 + 0.4 * fraction)));
  }
  return time;
}

std::vector<double> clock_wave(const std::vector<double>& time, const std::vector<double>& rising,
                               const std::vector<double>& falling, double vdd, double width) {
  constexpr double pi = 3.14159265358979323846;

  // Merge the edges in time order
  std::vector<std::pair<double, bool>> edges;
  for (double t : rising) edges.emplace_back(t, true);
  for (double t : falling) edges.emplace_back(t, false);
  std::sort(edges.begin(), edges.end());

  // Sample the swing around each edge
  std::vector<double> values;
  values.reserve(time.size());
  const bool starts_high = !edges.empty() && !edges.front().second;
  std::size_t next = 0;
  for (double t : time) {
    while (next < edges.size() && edges[next].first - 0.5 * width <= t) ++next;
    if (next == 0) {
      values.push_back(starts_high ? vdd : 0.0);
      continue;
    }
    const auto& edge = edges[next - 1];
    const double into = t - (edge.first - 0.5 * width);
    if (into >= width) {
      values.push_back(edge.second ? vdd : 0.0);
      continue;
    }
    const double swing = 0.5 * (1.0 - std::cos(pi * into / width));
    values.push_back(vdd * (edge.second ? swing : 1.0 - swing));
  }
  return values;
}

std::vector<double> regular_edges(double first, double period, std::size_t count) {
  std::vector<double> edges;
  for (std::size_t k = 0; k < count; ++k) edges.push_back(first + period * static_cast<double>(k));
  return edges;
}

}  // namespace slarix::test
