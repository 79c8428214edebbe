// Settling judgement tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/offsets.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double period = 20e-9;
constexpr double tolerance = 10e-12;

// Reference edges with room on both sides, so every one of them is usable
std::vector<double> reference_edges(std::size_t count) { return test::regular_edges(15e-9, period, count); }

double record_end(std::size_t count) { return static_cast<double>(count + 1) * period; }

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& offsets) {
  std::vector<double> result;
  for (std::size_t k = 0; k < edges.size(); ++k) result.push_back(edges[k] + offsets[k]);
  return result;
}

measure::SettleFigures judge(const std::vector<double>& offsets, std::size_t cycles) {
  const std::vector<double> reference = reference_edges(offsets.size());
  return measure::settle_drift(reference, shifted(reference, offsets), 0.0, record_end(offsets.size()),
                               cycles);
}

// Offsets of earlier for the first cycles and later for the rest
std::vector<double> step(std::size_t cycles, double earlier, double later) {
  std::vector<double> offsets(cycles, earlier);
  offsets.resize(2 * cycles, later);
  return offsets;
}

}  // namespace

int main() {
  test::Checks check("settle");
  return test::run_suite(check, [&] {
    // Pass a constant offset
    {
      const measure::SettleFigures settle = judge(std::vector<double>(30, 37e-12), 10);
      check.near("constant, earlier mean, ps", settle.earlier_mean * 1e12, 37.0, 1e-6);
      check.near("constant, later mean, ps", settle.later_mean * 1e12, 37.0, 1e-6);
      check.near("constant, drift, ps", settle.drift * 1e12, 0.0, 1e-6);
      check.that("constant, settled", measure::settled(settle, tolerance));
    }

    // Fail an offset still decaying as 300 ps exp(-k / 8)
    {
      std::vector<double> offsets;
      for (std::size_t k = 0; k < 30; ++k) offsets.push_back(300e-12 * std::exp(-static_cast<double>(k) / 8));
      double earlier = 0.0;
      double later = 0.0;
      for (std::size_t k = 10; k < 20; ++k) earlier += 30.0 * std::exp(-static_cast<double>(k) / 8);
      for (std::size_t k = 20; k < 30; ++k) later += 30.0 * std::exp(-static_cast<double>(k) / 8);
      std::printf("settle: decaying offset, expecting %.3f ps then %.3f ps\n", earlier, later);

      const measure::SettleFigures settle = judge(offsets, 10);
      check.near("decaying, earlier mean, ps", settle.earlier_mean * 1e12, earlier, 1e-6);
      check.near("decaying, later mean, ps", settle.later_mean * 1e12, later, 1e-6);
      check.near("decaying, drift, ps", settle.drift * 1e12, later - earlier, 1e-6);
      check.that("decaying, not settled", !measure::settled(settle, tolerance));
    }

    // Straddle the tolerance in both directions
    struct Straddle {
      std::string label;
      double earlier;
      double later;
      bool pass;
    };
    const std::vector<Straddle> straddles{{"rising 9.9 ps", 20e-12, 29.9e-12, true},
                                          {"rising 10.1 ps", 20e-12, 30.1e-12, false},
                                          {"falling 9.9 ps", 30e-12, 20.1e-12, true},
                                          {"falling 10.1 ps", 30e-12, 19.9e-12, false}};
    for (const Straddle& straddle : straddles) {
      const measure::SettleFigures settle = judge(step(10, straddle.earlier, straddle.later), 10);
      const double drift = (straddle.later - straddle.earlier) * 1e12;
      check.near(straddle.label + ", drift, ps", settle.drift * 1e12, drift, 1e-6);
      check.that(straddle.label + (straddle.pass ? ", settled" : ", not settled"),
                 measure::settled(settle, tolerance) == straddle.pass);
    }

    // Tell the window length apart
    {
      std::vector<double> offsets(20, 10e-12);
      offsets.resize(30, 20e-12);
      offsets.resize(40, 0.0);
      const measure::SettleFigures ten = judge(offsets, 10);
      check.near("steps, earlier mean over 10, ps", ten.earlier_mean * 1e12, 20.0, 1e-6);
      check.near("steps, later mean over 10, ps", ten.later_mean * 1e12, 0.0, 1e-6);
      check.near("steps, drift over 10, ps", ten.drift * 1e12, -20.0, 1e-6);
      check.that("steps, not settled over 10", !measure::settled(ten, tolerance));

      const measure::SettleFigures five = judge(offsets, 5);
      check.near("steps, drift over 5, ps", five.drift * 1e12, 0.0, 1e-6);
      check.that("steps, settled over 5", measure::settled(five, tolerance));

      const measure::SettleFigures twenty = judge(offsets, 20);
      check.near("steps, drift over 20, ps", twenty.drift * 1e12, 0.0, 1e-6);
      check.that("steps, settled over 20", measure::settled(twenty, tolerance));
    }

    // Leave out a reference edge without room after it
    {
      const std::vector<double> reference = reference_edges(21);
      std::vector<double> offsets = step(10, 0.0, 5e-12);
      offsets.push_back(500e-12);
      const std::vector<double> divided = shifted(reference, offsets);
      const double end = reference.back() + 20e-12;
      const measure::SettleFigures settle = measure::settle_drift(reference, divided, 0.0, end, 10);
      check.near("last edge without room, drift, ps", settle.drift * 1e12, 5.0, 1e-6);
    }

    // Refuse fewer than two windows of edges
    {
      const measure::SettleFigures settle = judge(std::vector<double>(20, 37e-12), 10);
      check.near("exactly 20 edges, drift, ps", settle.drift * 1e12, 0.0, 1e-6);
    }
    check.fails("19 edges for two windows of 10", [&] { judge(std::vector<double>(19, 37e-12), 10); });
    check.fails("window of no cycles", [&] { judge(std::vector<double>(20, 37e-12), 0); });
  });
}
