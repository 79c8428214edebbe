// Supply power tests
#include <cmath>
#include <cstdio>
#include <vector>

#include "check.hpp"
#include "measure/power.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

int main() {
  test::Checks check("power");
  return test::run_suite(check, [&] {    constexpr double pi = 3.14159265358979323846;
    const double reference_period = 20e-9;
    const double start = 100e-9;
    const double end = start + 20 * reference_period;
    const std::vector<double> time = test::time_grid(end + 10e-9, 25e-12, 31);

    // Draw a steady 2 mA at 1.8 V
    {
      measure::Trace voltage{"v(vdd)", time, std::vector<double>(time.size(), 1.8)};
      measure::Trace current{"i(vdd)", time, std::vector<double>(time.size(), -2e-3)};
      const double power = measure::mean_power(voltage, current, measure::CurrentSense::SupplySource, start, end);
      check.near("steady supply, mW", power * 1e3, 3.6, 1e-9);
    }

    // Ripple in phase on both, with a start-up surge before the window
    {
      measure::Trace voltage{"v(vdd)", time, {}};
      measure::Trace current{"i(vdd)", time, {}};
      for (double t : time) {
        const double ripple = std::sin(2 * pi * 50e6 * t);
        voltage.value.push_back(1.8 + 0.1 * ripple);
        current.value.push_back(t < start - 1e-9 ? -20e-3 : -(2e-3 + 1e-3 * ripple));
      }
      const double power = measure::mean_power(voltage, current, measure::CurrentSense::SupplySource, start, end);
      check.near("mean of V*I, not mean V times mean I, mW", power * 1e3, 3.65, 1e-3);
    }

    // Read a sense source the other way round
    {
      measure::Trace voltage{"v(vdd)", time, std::vector<double>(time.size(), 1.71)};
      measure::Trace current{"i(vsense)", time, std::vector<double>(time.size(), 3e-3)};
      const double power = measure::mean_power(voltage, current, measure::CurrentSense::IntoBlock, start, end);
      check.near("sense source, mW", power * 1e3, 5.13, 1e-9);
      check.fails("sense current read as a supply source current", [&] {
        measure::mean_power(voltage, current, measure::CurrentSense::SupplySource, start, end);
      });
    }

    // Refuse windows and time bases that do not fit
    {
      measure::Trace voltage{"v(vdd)", time, std::vector<double>(time.size(), 1.8)};
      measure::Trace current{"i(vdd)", time, std::vector<double>(time.size(), -2e-3)};
      check.fails("window past the record", [&] {
        measure::mean_power(voltage, current, measure::CurrentSense::SupplySource, start, end + 1e-6);
      });
      check.fails("empty window", [&] {
        measure::mean_power(voltage, current, measure::CurrentSense::SupplySource, end, start);
      });
      measure::Trace shifted = current;
      shifted.time[5] += 1e-15;
      check.fails("different time points", [&] {
        measure::mean_power(voltage, shifted, measure::CurrentSense::SupplySource, start, end);
      });
    }
  });
}
