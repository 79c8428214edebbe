// Phase spacing tests
#include <array>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/ngspice_log.hpp"
#include "measure/spacing.hpp"

using namespace slarix;

namespace {

constexpr double nominal = 1.25e-9;

using Edges = std::array<std::vector<double>, measure::phase_count>;

// Eight phases of the given period, phase k late by offsets[k], over cycles + 1 periods of phase 0
Edges phases(double period, const std::array<double, 8>& offsets, std::size_t cycles) {
  Edges edges;
  for (std::size_t k = 0; k < 8; ++k) {
    for (std::size_t i = 0; i <= cycles; ++i) {
      const double time = 2e-9 + period * (static_cast<double>(i) + static_cast<double>(k) / 8.0) + offsets[k];
      if (k > 0 && i == cycles) break;
      edges[k].push_back(time);
    }
  }
  return edges;
}

}  // namespace

int main() {
  test::Checks check("spacing");
  return test::run_suite(check, [&] {
    // Check a known set of offsets at the nominal period
    {
      const std::array<double, 8> offsets{0, 1.0e-12, -0.5e-12, 2.0e-12, 0, -3.0e-12, 0.5e-12, 0};
      const measure::SpacingFigures figures = measure::phase_spacing(phases(nominal, offsets, 10), nominal);
      check.near("period, ps", figures.period * 1e12, 1250.0, 1e-6);
      check.that("ten cycles", figures.cycles == 10);
      const std::array<double, 8> want{1.0, -1.5, 2.5, -2.0, -3.0, 3.5, -0.5, 0.0};
      for (std::size_t k = 0; k < 8; ++k) {
        check.near("spacing " + std::to_string(k) + " error, ps", figures.error[k] * 1e12, want[k], 1e-6);
      }
      check.near("spacing 1, ps", figures.spacing[1] * 1e12, 156.25 - 1.5, 1e-6);
      check.near("worst error, ps", figures.worst_error * 1e12, 3.5, 1e-6);
      check.that("worst is spacing 5", figures.worst_index == 5);
    }

    // Scale a spacing measured at another frequency to 800 MHz
    {
      const double period = 1.24e-9;
      const std::array<double, 8> offsets{0, 0, 0, 4.0e-12, 0, 0, 0, 0};
      const measure::SpacingFigures figures = measure::phase_spacing(phases(period, offsets, 6), nominal);
      check.near("scaled spacing 2 error, ps", figures.error[2] * 1e12, 4.0 * 1250.0 / 1240.0, 1e-6);
      check.near("scaled spacing 3 error, ps", figures.error[3] * 1e12, -4.0 * 1250.0 / 1240.0, 1e-6);
      check.near("no error on spacing 0 at another period, ps", figures.error[0] * 1e12, 0.0, 1e-6);
    }

    // Put the larger error first, then last
    {
      std::array<double, 8> offsets{};
      offsets[1] = -5.0e-12;  // spacings 0, 1 and 2 at -5, +4 and +1
      offsets[2] = -1.0e-12;
      offsets[6] = 2.0e-12;   // spacings 5 and 6 at +2 and -2
      const measure::SpacingFigures first = measure::phase_spacing(phases(nominal, offsets, 4), nominal);
      check.near("larger first, worst, ps", first.worst_error * 1e12, 5.0, 1e-6);
      check.that("larger first, worst is spacing 0", first.worst_index == 0);
      check.near("larger first, signed error, ps", first.error[0] * 1e12, -5.0, 1e-6);

      offsets = {};
      offsets[1] = -2.0e-12;  // spacings 0 and 1 at -2 and +2
      offsets[6] = 5.0e-12;   // spacings 5, 6 and 7 at +5, -4 and -1
      offsets[7] = 1.0e-12;
      const measure::SpacingFigures last = measure::phase_spacing(phases(nominal, offsets, 4), nominal);
      check.near("larger last, worst, ps", last.worst_error * 1e12, 5.0, 1e-6);
      check.that("larger last, worst is spacing 5", last.worst_index == 5);
      check.near("larger last, signed error, ps", last.error[5] * 1e12, 5.0, 1e-6);
    }

    // Refuse swapped, missing and doubled edges
    {
      const std::array<double, 8> offsets{};
      Edges swapped = phases(nominal, offsets, 5);
      std::swap(swapped[2], swapped[3]);
      check.fails("phases 2 and 3 swapped", [&] { measure::phase_spacing(swapped, nominal); });

      Edges reversed = phases(nominal, offsets, 5);
      for (std::size_t k = 1; k < 4; ++k) std::swap(reversed[k], reversed[8 - k]);
      check.fails("ring running backwards", [&] { measure::phase_spacing(reversed, nominal); });

      Edges missing = phases(nominal, offsets, 5);
      missing[4].erase(missing[4].begin() + 2);
      check.fails("phase 4 misses an edge", [&] { measure::phase_spacing(missing, nominal); });

      Edges doubled = phases(nominal, offsets, 5);
      doubled[6].insert(doubled[6].begin() + 3, doubled[6][2] + 10e-12);
      check.fails("phase 6 has a glitch edge", [&] { measure::phase_spacing(doubled, nominal); });

      Edges empty = phases(nominal, offsets, 5);
      empty[7].clear();
      check.fails("phase 7 never rises", [&] { measure::phase_spacing(empty, nominal); });

      Edges short_run = phases(nominal, offsets, 1);
      check.fails("one cycle only", [&] { measure::phase_spacing(short_run, nominal); });

      check.fails("zero nominal period", [&] { measure::phase_spacing(phases(nominal, offsets, 5), 0.0); });
    }

    // Read ngspice's CPU count
    {
      const std::string log =
          "Netlist loading time= 1.5\n"
          "Subckt and Param expansion time= 0.25\n"
          "Netlist parsing time= 0.5\n"
          "Total analysis time (seconds) = 10\n"
          "Total analysis time (seconds) = 42.75\n";
      check.near("CPU seconds, last analysis total plus loading", measure::ngspice_cpu_seconds(log), 45.0, 1e-9);
      check.fails("no analysis time", [&] {
        measure::ngspice_cpu_seconds("Netlist loading time= 1.5\nSubckt and Param expansion time= 0.25\nNetlist parsing time= 0.5\n");
      });
      check.fails("no loading time", [&] { measure::ngspice_cpu_seconds("Total analysis time (seconds) = 42.75\n"); });
      check.fails("garbled analysis time", [&] {
        measure::ngspice_cpu_seconds(
            "Netlist loading time= 1.5\nSubckt and Param expansion time= 0.25\nNetlist parsing time= 0.5\n"
            "Total analysis time (seconds) = 4x.7\n");
      });
    }
  });
}
