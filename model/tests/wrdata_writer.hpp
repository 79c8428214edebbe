// Synthetic wrdata files
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace slarix::test {

struct Column {
  std::string name;
  std::vector<double> values;
};

// Write columns as ngspice wrdata does, with a time column beside every
// vector in the paired layout and one leading time column otherwise
void write_wrdata(const std::string& path, const std::vector<double>& time,
                  const std::vector<Column>& columns, measure::Layout layout, bool header,
                  int digits = 8);

// Time points from 0 to end with steps between 0.6 and 1.0 of step, drawn
// from a fixed seed so that edges fall at every position between samples
std::vector<double> time_grid(double end, double step, std::uint32_t seed);

// Clock that rises at each time in rising and falls at each time in
// falling, each edge a raised-cosine swing of the given 0-100 % width
// centred on its time
std::vector<double> clock_wave(const std::vector<double>& time, const std::vector<double>& rising,
                               const std::vector<double>& falling, double vdd, double width);

// Times of a regular clock, first + k * period for k = 0 .. count - 1
std::vector<double> regular_edges(double first, double period, std::size_t count);

}  // namespace slarix::test
