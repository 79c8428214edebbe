// Impulse sensitivity tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/isf.hpp"
#include "tool_run.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double period = 1.25e-9;
constexpr double amplitude = 0.4;
constexpr double middle = 1.0;
constexpr double capacitance = 150e-15;
constexpr double charge = 3e-15;
constexpr double width = 8e-12;
constexpr double relax = 40e-12;

struct Ring {
  std::vector<double> time;
  std::vector<double> positive;
  std::vector<double> negative;
  std::vector<double> starts;
};

// A known sensitivity, 0.3 + 0.5 cos(theta) + 0.2 sin(2 theta), rms 0.4848
double known_gamma(double theta, double sign) { return sign * (0.3 + 0.5 * std::cos(theta) + 0.2 * std::sin(2 * theta)); }

// Differential sine with a slow drift of its phase. Each kick lifts the positive node by
// charge / capacitance, which then relaxes while the phase moves to its new value.
Ring make_ring(std::size_t kicks, double sign, double spacing) {
  Ring ring;
  const double qmax = capacitance * 2 * amplitude;
  for (std::size_t k = 0; k < kicks; ++k) ring.starts.push_back(10e-9 + k * (spacing + 1.0 / kicks) * period);
  const double stop = ring.starts.back() + (spacing + 2) * period;
  // Put time points on the kick corners, as the simulator's breakpoints do
  ring.time = test::time_grid(stop, period / 150, 7);
  for (double start : ring.starts) {
    ring.time.push_back(start);
    ring.time.push_back(start + width);
  }
  std::sort(ring.time.begin(), ring.time.end());

  // Phase steps in kick order, each from the phase that the kick meets
  std::vector<double> steps;
  double added = 0.0;
  for (double start : ring.starts) {
    const double centre = start + width / 2;
    const double phase = 2 * pi * centre / period + 2e-6 * std::pow(centre / period, 2) + added;
    const double step = known_gamma(std::fmod(phase, 2 * pi), sign) * charge / qmax;
    steps.push_back(step);
    added += step;
  }
  for (double t : ring.time) {
    double phase = 2 * pi * t / period + 2e-6 * std::pow(t / period, 2);
    double lift = 0.0;
    for (std::size_t k = 0; k < kicks; ++k) {
      const double end = ring.starts[k] + width;
      if (t <= ring.starts[k]) break;
      if (t < end) {
        lift += charge / capacitance * (t - ring.starts[k]) / width;
      } else {
        const double decay = std::exp(-(t - end) / relax);
        lift += charge / capacitance * decay;
        phase += steps[k] * (1 - decay);
      }
    }
    ring.positive.push_back(middle + amplitude * std::sin(phase) + lift);
    ring.negative.push_back(middle - amplitude * std::sin(phase));
  }
  return ring;
}

measure::Kicks kicks_of(const Ring& ring) {
  measure::Kicks kicks;
  kicks.starts = ring.starts;
  kicks.width = width;
  kicks.charge = charge;
  return kicks;
}

std::string join(const std::vector<double>& values) {
  std::ostringstream text;
  text.precision(12);
  for (std::size_t i = 0; i < values.size(); ++i) text << (i ? "," : "") << values[i];
  return text.str();
}

}  // namespace

int main(int argc, char** argv) {
  return test::run_tool_suite("isf", "SLARIX_ISF", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    const measure::IsfSettings settings;

    // Recover a known sensitivity
    {
      const Ring ring = make_ring(24, 1.0, 6);
      measure::Trace positive{"v(p0)", ring.time, ring.positive};
      measure::Trace negative{"v(p4)", ring.time, ring.negative};
      const measure::IsfResult result = measure::impulse_sensitivity(positive, negative, kicks_of(ring), settings);
      check.near("period, ps", result.period * 1e12, 1250.0, 0.5);
      check.near("swing, V", result.swing, 2 * amplitude, 0.01);
      check.near("node capacitance, fF", result.capacitance * 1e15, 150.0, 10.0);
      check.near("qmax, fC", result.qmax * 1e15, 120.0, 8.0);
      check.near("isf rms", result.rms, std::sqrt(0.09 + 0.125 + 0.02), 0.03);
      check.near("isf dc", result.dc, 0.3, 0.03);
      double worst = 0.0;
      for (const measure::IsfPoint& point : result.points) {
        worst = std::max(worst, std::abs(point.gamma - known_gamma(point.theta, 1.0)));
      }
      check.near("worst point error", worst, 0.0, 0.06);
    }

    // Flip the sign of the sensitivity
    {
      const Ring ring = make_ring(24, -1.0, 6);
      measure::Trace positive{"v(p0)", ring.time, ring.positive};
      measure::Trace negative{"v(p4)", ring.time, ring.negative};
      const measure::IsfResult result = measure::impulse_sensitivity(positive, negative, kicks_of(ring), settings);
      check.near("flipped isf dc", result.dc, -0.3, 0.03);
      check.near("flipped isf rms", result.rms, std::sqrt(0.09 + 0.125 + 0.02), 0.03);
    }

    // Refuse too few kicks, kicks too close and traces on two time axes
    {
      const Ring few = make_ring(12, 1.0, 6);
      measure::Trace positive{"v(p0)", few.time, few.positive};
      measure::Trace negative{"v(p4)", few.time, few.negative};
      check.fails("twelve kicks", [&] { measure::impulse_sensitivity(positive, negative, kicks_of(few), settings); });

      const Ring close = make_ring(24, 1.0, 3);
      measure::Trace close_positive{"v(p0)", close.time, close.positive};
      measure::Trace close_negative{"v(p4)", close.time, close.negative};
      check.fails("kicks three periods apart",
                  [&] { measure::impulse_sensitivity(close_positive, close_negative, kicks_of(close), settings); });

      measure::Trace shifted = close_negative;
      shifted.time.pop_back();
      shifted.value.pop_back();
      check.fails("two time axes",
                  [&] { measure::impulse_sensitivity(close_positive, shifted, kicks_of(close), settings); });
    }

    // Refuse a cycle that the kicks leave half empty
    {
      std::vector<measure::IsfPoint> points(20);
      for (std::size_t k = 0; k < points.size(); ++k) points[k].theta = pi * k / points.size();
      double dc = 0.0;
      double rms = 0.0;
      check.fails("kicks over half the cycle", [&] { measure::cycle_statistics(points, pi / 4, dc, rms); });
    }

    // Run the tool on a file, then on a missing trace, a garbled file, no file and wrong options
    {
      const Ring ring = make_ring(24, 1.0, 6);
      test::write_wrdata("ring.dat", ring.time, {{"v(p0)", ring.positive}, {"v(p4)", ring.negative}},
                         measure::Layout::SingleScale, true);
      const std::string nodes = "--positive 'v(p0)' --negative 'v(p4)'";
      const std::string common = " --kicks " + join(ring.starts) + " --kick-width 8e-12 --kick-charge 3e-15 ";
      const test::ToolRun good = tool.run(nodes + common + "ring.dat");
      check.that("tool reads a good file", good.status == 0);
      check.near("tool isf rms", good.figure("isf_rms"), std::sqrt(0.09 + 0.125 + 0.02), 0.03);

      tool.expect_failure(check, "missing trace", "--positive 'v(p1)' --negative 'v(p4)'" + common + "ring.dat", 1,
                          "no vector 'v(p1)'");
      test::write_text("garbled.dat", " time v(p0) v(p4)\n 0 1.0 1.0\n 1e-12 1.0 x\n");
      tool.expect_failure(check, "garbled file", nodes + common + "garbled.dat", 1, "is not a number");
      tool.expect_failure(check, "missing file", nodes + common + "none.dat", 1, "cannot open");
      tool.expect_failure(check, "garbled kick list",
                          nodes + " --kicks 1e-9,x --kick-width 8e-12 --kick-charge 3e-15 ring.dat", 2,
                          "--kicks needs a number, not 'x'");
      tool.expect_failure(check, "no kicks", nodes + " --kick-width 8e-12 --kick-charge 3e-15 ring.dat", 2,
                          "--kicks is required");
      tool.expect_failure(check, "kick width without a value", nodes + common + "ring.dat --kick-width", 2,
                          "--kick-width needs a value");
      tool.expect_failure(check, "unknown layout", nodes + common + "--layout rows ring.dat", 2,
                          "--layout is pairs or single, not 'rows'");
    }
  });
}
