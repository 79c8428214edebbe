// Edge detection tests
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/edges.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

int main() {
  test::Checks check("edges");
  return test::run_suite(check, [&] {    const measure::EdgeThreshold threshold = measure::half_supply(1.8);

    // Interpolate a straight ramp
    {
      measure::Trace ramp{"ramp", {0.0, 0.4e-9, 0.7e-9, 1.0e-9}, {0.0, 0.72, 1.26, 1.8}};
      const std::vector<double> edges = measure::rising_edges(ramp, threshold);
      check.that("ramp gives one edge", edges.size() == 1);
      check.near("ramp edge at vdd/2, ns", edges.empty() ? -1.0 : edges[0] * 1e9, 0.5, 1e-9);
    }

    // Pick rising edges of a 15 % duty clock
    {
      const double period = 20e-9;
      const std::vector<double> rising = test::regular_edges(2e-9, period, 10);
      const std::vector<double> falling = test::regular_edges(5e-9, period, 10);
      const std::vector<double> time = test::time_grid(200e-9, 10e-12, 11);
      measure::Trace clock{"clock", time, test::clock_wave(time, rising, falling, 1.8, 100e-12)};
      const std::vector<double> edges = measure::rising_edges(clock, threshold);
      check.that("one edge per rising swing", edges.size() == rising.size());
      double worst = 0.0;
      for (std::size_t k = 0; k < edges.size() && k < rising.size(); ++k) {
        worst = std::max(worst, std::abs(edges[k] - rising[k]));
      }
      check.near("worst rising edge error, ps", worst * 1e12, 0.0, 0.2);
    }

    // Ignore a trace that starts high
    {
      const std::vector<double> time = test::time_grid(50e-9, 20e-12, 12);
      const std::vector<double> falling{1e-9, 21e-9};
      const std::vector<double> rising{11e-9, 31e-9};
      measure::Trace clock{"clock", time, test::clock_wave(time, rising, falling, 1.8, 100e-12)};
      const std::vector<double> edges = measure::rising_edges(clock, threshold);
      check.that("no edge at the start of a high trace", edges.size() == 2);
      check.near("first edge, ns", edges.empty() ? -1.0 : edges[0] * 1e9, 11.0, 1e-4);
    }

    // Hold off ringing inside the hysteresis
    {
      measure::Trace ringing{"ringing",
                             {0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9},
                             {0.0, 1.0, 0.8, 1.0, 0.0, 1.0, 0.6, 1.0, 1.8}};
      const std::vector<double> edges = measure::rising_edges(ringing, threshold);
      check.that("a dip to 0.8 V adds no edge, a dip to 0.6 V does", edges.size() == 3);
      if (edges.size() == 3) {
        check.near("first edge, ns", edges[0] * 1e9, 0.9, 1e-9);
        check.near("second edge, ns", edges[1] * 1e9, 4.9, 1e-9);
        check.near("third edge, ns", edges[2] * 1e9, 6.75, 1e-9);
      }
    }

    // Follow the supply level
    {
      measure::Trace ramp{"ramp", {0.0, 1e-9}, {0.0, 1.71}};
      const std::vector<double> edges = measure::rising_edges(ramp, measure::half_supply(1.71));
      check.near("edge of a 1.71 V ramp, ns", edges.empty() ? -1.0 : edges[0] * 1e9, 0.5, 1e-9);
    }

    // Read a digital node's rising edges from an eprint listing
    {
      std::ofstream("events.txt") << "\n**** Results Data ****\n\nTime or Step\nxtop.vco\n\n\n"
                                     "0.000000000000e+00    1s\n6.250000000000e-10    0s\n"
                                     "1.250000000000e-09    1s\n1.875000000000e-09    0u\n"
                                     "2.000000000000e-09    0s\n2.500000000000e-09    1r\n"
                                     "2.600000000000e-09    1s\n\n\n**** Messages ****\n";
      const std::vector<double> edges = measure::event_rising_edges("events.txt");
      check.that("two rising events after the first line", edges.size() == 2);
      check.near("first rising event, ns", edges.empty() ? -1.0 : edges[0] * 1e9, 1.25, 1e-9);
      check.near("second rising event, ns", edges.size() < 2 ? -1.0 : edges[1] * 1e9, 2.5, 1e-9);
      std::ofstream("backwards.txt") << "1e-9 0s\n2e-9 1s\n1.5e-9 0s\n";
      check.fails("event times that go backwards", [] { measure::event_rising_edges("backwards.txt"); });
      std::ofstream("empty_events.txt") << "\n**** Results Data ****\n";
      check.fails("a listing without events", [] { measure::event_rising_edges("empty_events.txt"); });
      check.fails("a missing listing", [] { measure::event_rising_edges("no_such_events.txt"); });
    }

    check.fails("zero supply", [] { measure::half_supply(0.0); });
  });
}
