// Phase-step segment tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/segment.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double period = 20e-9;
constexpr double step = 2e-9;
constexpr std::size_t step_edge = 5;
constexpr std::size_t edge_count = 16;
constexpr double segment_start = 100e-9;
constexpr double slope = 0.2e-3 / 1e-9;
constexpr double min_step = 100e-12;

// Reference edges in lock, then 2 ns early from edge 5 on. The last edge
// has only 5 ns of record after it, so the segment holds edges 5 to 14.
std::vector<double> reference_edges() {
  std::vector<double> edges = test::regular_edges(15e-9, period, edge_count);
  for (std::size_t k = step_edge; k < edge_count; ++k) edges[k] -= step;
  return edges;
}

double record_end() { return reference_edges().back() + 5e-9; }

// Offsets of zero in lock, then first * factor^(k - 5) from the step on
std::vector<double> offsets_after_step(double first, double factor) {
  std::vector<double> offsets(edge_count, 0.0);
  for (std::size_t k = step_edge; k < edge_count; ++k) {
    offsets[k] = first * std::pow(factor, static_cast<double>(k - step_edge));
  }
  return offsets;
}

std::vector<double> divided_edges(const std::vector<double>& offsets) {
  const std::vector<double> reference = reference_edges();
  std::vector<double> edges;
  for (std::size_t k = 0; k < edge_count; ++k) edges.push_back(reference[k] + offsets[k]);
  return edges;
}

// Ring edges, per_period of them in each divided period with the first
// 100 ps ahead of the divided edge, as the divider's delay places it
std::vector<double> clock_edges(const std::vector<double>& divided, std::size_t per_period) {
  std::vector<double> edges;
  for (std::size_t k = 0; k < divided.size(); ++k) {
    const double length = k + 1 < divided.size() ? divided[k + 1] - divided[k] : period;
    for (std::size_t j = 0; j < per_period; ++j) {
      edges.push_back(divided[k] - 100e-12 + length * static_cast<double>(j) / static_cast<double>(per_period));
    }
  }
  return edges;
}

// Control at 0.9 V until 100 ns, then a ramp of the given slope, sampled
// every 1 ns so that linear interpolation is exact
measure::Trace control_ramp(double ramp) {
  measure::Trace control{"v(vctrl)", {}, {}};
  for (double t = 0.0; t < record_end() + 1e-9; t += 1e-9) {
    control.time.push_back(t);
    control.value.push_back(0.9 + (t > segment_start ? ramp * (t - segment_start) : 0.0));
  }
  return control;
}

measure::SegmentFigures segment(const std::vector<double>& divided, const std::vector<double>& clock,
                                double ramp, double start = segment_start) {
  return measure::phase_step_segment(reference_edges(), divided, clock, control_ramp(ramp), 0.0,
                                     record_end(), start);
}

// List the rules that a segment breaks as they are found
std::vector<std::string> faults(const std::string& label, const measure::SegmentFigures& figures,
                                const measure::SegmentRules& rules = {min_step, {}}) {
  const std::vector<std::string> found = measure::segment_faults(figures, rules);
  for (const std::string& fault : found) std::printf("segment: %s, fault: %s\n", label.c_str(), fault.c_str());
  return found;
}

bool names(const std::vector<std::string>& found, const std::string& phrase) {
  for (const std::string& fault : found) {
    if (fault.find(phrase) != std::string::npos) return true;
  }
  return false;
}

// Check a segment that breaks exactly one rule
void breaks_one(test::Checks& check, const std::string& label, const measure::SegmentFigures& figures,
                const std::string& phrase, const measure::SegmentRules& rules = {min_step, {}}) {
  const std::vector<std::string> found = faults(label, figures, rules);
  check.that(label + ", breaks one rule", found.size() == 1);
  check.that(label + ", says '" + phrase + "'", names(found, phrase));
}

}  // namespace

int main() {
  test::Checks check("segment");
  return test::run_suite(check, [&] {
    const std::vector<double> reference = reference_edges();
    const std::vector<double> decaying = offsets_after_step(2000e-12, 0.7);
    const std::vector<double> divided = divided_edges(decaying);
    const std::vector<double> clock = clock_edges(divided, 16);
    const double change_mv = slope * (reference[14] - reference[5]) * 1e3;
    std::printf("segment: step of 2000 ps decaying by 0.7 a cycle, expecting %.3f ps last and %.3f mV\n",
                decaying[14] * 1e12, change_mv);

    // Pass a late divided clock corrected by a rising control
    {
      const measure::SegmentFigures figures = segment(divided, clock, slope);
      check.that("late, 10 cycles", figures.cycles == 10);
      check.near("late, first offset, ps", figures.first_offset * 1e12, 2000.0, 1e-6);
      check.near("late, last offset, ps", figures.last_offset * 1e12, decaying[14] * 1e12, 1e-6);
      check.that("late, ratio min 16", figures.ratio_min == 16);
      check.that("late, ratio max 16", figures.ratio_max == 16);
      check.near("late, control change, mV", figures.control_change * 1e3, change_mv, 1e-6);
      check.that("late, no shared divided edge", figures.shared_edges == 0);
      check.that("late, 10 divided edges", figures.divided_span == 10);
      check.that("late, shows a correction", measure::segment_faults(figures, {min_step, 16}).empty());
    }

    // Pass the mirror image, an early divided clock and a falling control
    {
      const std::vector<double> early = offsets_after_step(-2000e-12, 0.7);
      const std::vector<double> mirrored = divided_edges(early);
      const measure::SegmentFigures figures = segment(mirrored, clock_edges(mirrored, 16), -slope);
      check.that("early, 10 cycles", figures.cycles == 10);
      check.near("early, first offset, ps", figures.first_offset * 1e12, -2000.0, 1e-6);
      check.near("early, last offset, ps", figures.last_offset * 1e12, early[14] * 1e12, 1e-6);
      check.near("early, control change, mV", figures.control_change * 1e3, -change_mv, 1e-6);
      check.that("early, shows a correction", measure::segment_faults(figures, {min_step, 16}).empty());
    }

    // Fail a control that falls after a late divided clock
    {
      const measure::SegmentFigures figures = segment(divided, clock, -slope);
      check.near("falling control, control change, mV", figures.control_change * 1e3, -change_mv, 1e-6);
      breaks_one(check, "falling control", figures, "the wrong sign");
    }

    // Fail an offset that grows
    {
      const std::vector<double> growing = divided_edges(offsets_after_step(2000e-12, 1.05));
      const measure::SegmentFigures figures = segment(growing, clock_edges(growing, 16), slope);
      check.near("growing offset, last offset, ps", figures.last_offset * 1e12, 2000.0 * std::pow(1.05, 9), 1e-6);
      breaks_one(check, "growing offset", figures, "no smaller in magnitude");
    }

    // Fail a dropped divided edge
    {
      std::vector<double> dropped = divided;
      dropped.erase(dropped.begin() + 9);
      const measure::SegmentFigures figures = segment(dropped, clock, slope);
      check.that("dropped divided edge, one shared divided edge", figures.shared_edges == 1);
      check.that("dropped divided edge, 9 divided edges", figures.divided_span == 9);
      const std::vector<std::string> found = faults("dropped divided edge", figures);
      check.that("dropped divided edge, says 'same divided edge'", names(found, "same divided edge"));
      check.that("dropped divided edge, says '9 divided edges'", names(found, "9 divided edges"));
    }

    // Fail an extra divided edge in mid-period
    {
      std::vector<double> extra = divided;
      extra.insert(extra.begin() + 10, divided[9] + 0.5 * period);
      const measure::SegmentFigures figures = segment(extra, clock, slope);
      check.that("extra divided edge, ratio min 16", figures.ratio_min == 16);
      check.that("extra divided edge, ratio max 16", figures.ratio_max == 16);
      breaks_one(check, "extra divided edge", figures, "11 divided edges from the first paired one to the last");
    }

    // Fail one divided period with 15 clock edges
    {
      std::vector<double> short_period = clock;
      short_period.erase(short_period.begin() + 9 * 16 + 5);
      const measure::SegmentFigures figures = segment(divided, short_period, slope);
      check.that("one period of 15, ratio min 15", figures.ratio_min == 15);
      check.that("one period of 15, ratio max 16", figures.ratio_max == 16);
      breaks_one(check, "one period of 15", figures, "range from 15 to 16");
    }

    // Fail a clock of 15 edges a period only against an expected 16
    {
      const measure::SegmentFigures figures = segment(divided, clock_edges(divided, 15), slope);
      check.that("every period 15, ratio min 15", figures.ratio_min == 15);
      check.that("every period 15, ratio max 15", figures.ratio_max == 15);
      check.that("every period 15, no ratio expected, shows a correction",
                 measure::segment_faults(figures, {min_step, {}}).empty());
      breaks_one(check, "every period 15 against 16", figures, "16 expected", {min_step, 16});
    }

    // Fail a step too small to show a correction
    {
      const std::vector<double> small = divided_edges(offsets_after_step(50e-12, 0.7));
      const measure::SegmentFigures figures = segment(small, clock_edges(small, 16), slope);
      check.near("50 ps step, first offset, ps", figures.first_offset * 1e12, 50.0, 1e-6);
      breaks_one(check, "50 ps step", figures, "below the 100.0 ps step");
    }

    // Place the segment start on the right edge
    {
      const measure::SegmentFigures on_edge = segment(divided, clock, slope, reference[5]);
      check.that("start on edge 5, 10 cycles", on_edge.cycles == 10);
      check.near("start on edge 5, first offset, ps", on_edge.first_offset * 1e12, 2000.0, 1e-6);

      const measure::SegmentFigures after_edge = segment(divided, clock, slope, reference[5] + 1e-12);
      check.that("start just after edge 5, 9 cycles", after_edge.cycles == 9);
      check.near("start just after edge 5, first offset, ps", after_edge.first_offset * 1e12,
                 decaying[6] * 1e12, 1e-6);
      check.near("start just after edge 5, control change, mV", after_edge.control_change * 1e3,
                 slope * (reference[14] - reference[6]) * 1e3, 1e-6);

      const measure::SegmentFigures before_edge = segment(divided, clock, slope, reference[4]);
      check.that("start on edge 4, 11 cycles", before_edge.cycles == 11);
      check.near("start on edge 4, first offset, ps", before_edge.first_offset * 1e12, 0.0, 1e-6);
    }

    // Refuse fewer than 3 segment edges
    {
      const measure::SegmentFigures three = segment(divided, clock, slope, reference[12]);
      check.that("start on edge 12, 3 cycles", three.cycles == 3);
      check.that("start on edge 12, shows a correction", measure::segment_faults(three, {min_step, 16}).empty());
    }
    check.fails("start on edge 13, 2 cycles", [&] { segment(divided, clock, slope, reference[13]); });
    check.fails("start past the record", [&] { segment(divided, clock, slope, record_end()); });
  });
}
