// Edge offset tests
#include <cstdio>
#include <vector>

#include "check.hpp"
#include "measure/offsets.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double period = 20e-9;
constexpr double record_end = 800e-9;

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& offsets) {
  std::vector<double> result;
  for (std::size_t k = 0; k < edges.size(); ++k) result.push_back(edges[k] + offsets[k]);
  return result;
}

}  // namespace

int main() {
  test::Checks check("offsets");
  return test::run_suite(check, [&] {    const std::vector<double> reference = test::regular_edges(1e-9, period, 40);

    // Delay div by a fixed amount
    for (const double delay : {37e-12, -37e-12}) {
      const std::vector<double> divided = shifted(reference, std::vector<double>(40, delay));
      const measure::OffsetFigures figures =
          measure::edge_offsets(reference, divided, 0.0, record_end, 20);
      const std::string label = delay > 0 ? "late div" : "early div";
      check.near(label + " mean offset, ps", figures.mean_offset * 1e12, delay * 1e12, 1e-6);
      check.near(label + " static phase error, ps", figures.static_phase_error * 1e12, 37.0, 1e-6);
      check.near(label + " lock error, ps", figures.lock_error * 1e12, 37.0, 1e-6);
      check.that(label + " window of 20 edges", figures.offsets.size() == 20);
    }

    // Put the worst offset first, then last, then outside the window
    {
      std::vector<double> offsets(40, 37e-12);
      offsets[20] = -80e-12;
      const measure::OffsetFigures first =
          measure::edge_offsets(reference, shifted(reference, offsets), 0.0, record_end, 20);
      check.near("worst first, lock error, ps", first.lock_error * 1e12, 80.0, 1e-6);
      check.near("worst first, mean offset, ps", first.mean_offset * 1e12, (19 * 37.0 - 80.0) / 20, 1e-6);

      offsets[20] = 37e-12;
      offsets[39] = -80e-12;
      const measure::OffsetFigures last =
          measure::edge_offsets(reference, shifted(reference, offsets), 0.0, record_end, 20);
      check.near("worst last, lock error, ps", last.lock_error * 1e12, 80.0, 1e-6);
      check.near("worst last, mean offset, ps", last.mean_offset * 1e12, (19 * 37.0 - 80.0) / 20, 1e-6);

      offsets[39] = 37e-12;
      offsets[19] = 500e-12;
      const measure::OffsetFigures before =
          measure::edge_offsets(reference, shifted(reference, offsets), 0.0, record_end, 20);
      check.near("worst just before the window is left out, ps", before.lock_error * 1e12, 37.0, 1e-6);
    }

    // Take the last cycles of a drifting offset
    {
      std::vector<double> offsets;
      for (std::size_t k = 0; k < 40; ++k) offsets.push_back(static_cast<double>(k) * 1e-12);
      const std::vector<double> divided = shifted(reference, offsets);
      const measure::OffsetFigures twenty = measure::edge_offsets(reference, divided, 0.0, record_end, 20);
      check.near("drift, mean over the last 20, ps", twenty.mean_offset * 1e12, 29.5, 1e-6);
      check.near("drift, lock error over the last 20, ps", twenty.lock_error * 1e12, 39.0, 1e-6);
      const measure::OffsetFigures five = measure::edge_offsets(reference, divided, 0.0, record_end, 5);
      check.near("drift, mean over the last 5, ps", five.mean_offset * 1e12, 37.0, 1e-6);
    }

    // Drop a reference edge too close to the record's end
    {
      const std::vector<double> divided = shifted(reference, std::vector<double>(40, 37e-12));
      std::vector<double> cut(divided.begin(), divided.end() - 1);
      const double end = reference.back() + 20e-12;
      const measure::OffsetFigures figures = measure::edge_offsets(reference, cut, 0.0, end, 20);
      check.near("last reference edge without room is left out, ps", figures.lock_error * 1e12, 37.0, 1e-6);
    }

    // Pair with the nearest of two candidates
    {
      std::vector<double> divided;
      for (double edge : reference) {
        divided.push_back(edge + 37e-12);
        divided.push_back(edge + 0.5 * period + 100e-12);
      }
      const measure::OffsetFigures figures = measure::edge_offsets(reference, divided, 0.0, record_end, 20);
      check.near("nearest of two divided edges, ps", figures.mean_offset * 1e12, 37.0, 1e-6);
    }

    // Refuse short records
    check.fails("too few reference edges", [&] {
      const std::vector<double> few(reference.begin(), reference.begin() + 10);
      measure::edge_offsets(few, few, 0.0, record_end, 20);
    });
    check.fails("no divided edges", [&] { measure::edge_offsets(reference, {}, 0.0, record_end, 20); });
  });
}
