// Fit arithmetic tests
#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/fit.hpp"

using namespace slarix;
using measure::CurvePoint;

namespace {

constexpr double pi = 3.14159265358979323846;

template <typename Function>
measure::Trace sampled(Function&& function, double stop, double step) {
  measure::Trace trace{"sampled", {}, {}};
  const long count = std::lround(stop / step);
  for (long k = 0; k <= count; ++k) {
    const double time = static_cast<double>(k) * step;
    trace.time.push_back(time);
    trace.value.push_back(function(time));
  }
  return trace;
}

// Phase of a ring that runs at first until switch_at and at second after it
measure::Trace staircase(double first, double second, double switch_at, double stop) {
  return sampled(
      [&](double t) {
        const double phase = t < switch_at ? first * t : first * switch_at + second * (t - switch_at);
        return std::sin(2.0 * pi * phase);
      },
      stop, 5e-12);
}

}  // namespace

int main() {
  test::Checks check("fit");
  return test::run_suite(check, [&] {
    // Crossings of a sine, rising and falling, and of a ramp at a level
    const measure::Trace sine = sampled([](double t) { return std::sin(2.0 * pi * 100e6 * t); }, 50e-9, 10e-12);
    check.near("first rising crossing, ns", measure::crossings(sine, 0.0).at(0) * 1e9, 10.0, 1e-3);
    check.near("first falling crossing, ns", measure::crossings(sine, 0.0, false).at(0) * 1e9, 5.0, 1e-3);
    check.that("four rising crossings in 50 ns", measure::crossings(sine, 0.0).size() == 4);
    const measure::Trace ramp = sampled([](double t) { return t / 10e-9; }, 10e-9, 0.1e-9);
    check.near("ramp through 0.25, ns", measure::crossings(ramp, 0.25).at(0) * 1e9, 2.5, 1e-6);
    check.near("first after 12 ns, ns", measure::first_after({5e-9, 10e-9, 15e-9, 20e-9}, 12e-9, "edge") * 1e9, 15.0, 1e-12);
    check.fails("nothing after the last edge", [] { measure::first_after({5e-9, 10e-9}, 10e-9, "edge"); });

    // Parabola through three points in any order, with either sign of curvature
    for (const double curvature : {-200.0, 300.0}) {
      auto curve = [&](double v) { return 800.0 + 400.0 * (v - 0.85) + curvature * (v - 0.85) * (v - 0.85); };
      const measure::Parabola fit = measure::parabola_through({{1.0, curve(1.0)}, {0.7, curve(0.7)}, {0.85, curve(0.85)}});
      const std::string label = " (curvature " + std::to_string(static_cast<int>(curvature)) + ")";
      check.near("centre, V" + label, fit.centre_v, 0.85, 1e-12);
      check.near("centre, MHz" + label, fit.centre_value, 800.0, 1e-9);
      check.near("gain, MHz/V" + label, fit.gain, 400.0, 1e-9);
      check.near("curvature, MHz/V2" + label, fit.curvature, curvature, 1e-8);
      check.near("value at 1.2 V" + label, fit.at(1.2), curve(1.2), 1e-8);
    }
    {
      // Unequal steps either side of the middle
      auto curve = [](double v) { return 780.0 + 350.0 * (v - 0.85) + 120.0 * (v - 0.85) * (v - 0.85); };
      const measure::Parabola fit = measure::parabola_through({{0.72, curve(0.72)}, {0.85, curve(0.85)}, {1.05, curve(1.05)}});
      check.near("gain with unequal steps, MHz/V", fit.gain, 350.0, 1e-9);
      check.near("curvature with unequal steps, MHz/V2", fit.curvature, 120.0, 1e-8);
    }
    check.fails("parabola through two points", [] { measure::parabola_through({{0.7, 700.0}, {0.85, 800.0}}); });
    check.fails("parabola with a shared voltage", [] {
      measure::parabola_through({{0.7, 700.0}, {0.7, 710.0}, {1.0, 850.0}});
    });
    check.fails("parabola of a falling curve", [] {
      measure::parabola_through({{0.7, 900.0}, {0.85, 800.0}, {1.0, 700.0}});
    });

    // Slope on the segment that holds the level
    const std::vector<CurvePoint> table{{0.4, 700e6}, {0.8, 780e6}, {1.3, 930e6}};
    check.near("slope at 0.9 V, MHz/V", measure::slope_at(table, 0.9) / 1e6, 300.0, 1e-9);
    check.near("slope at 0.5 V, MHz/V", measure::slope_at(table, 0.5) / 1e6, 200.0, 1e-9);
    check.fails("slope above the table", [&] { measure::slope_at(table, 1.4); });
    check.fails("slope of a table out of order", [] { measure::slope_at({{0.8, 780e6}, {0.4, 700e6}}, 0.5); });

    // Loop fit divider: 800 MHz clock from 1 ns, enable at 25.1 ns, edges after the 18th and 34th
    // clock edges from the enable, the first 430 ps late and the second 410 ps late
    const double period = 1.25e-9;
    std::vector<double> clock;
    for (int k = 0; k < 64; ++k) clock.push_back(1e-9 + k * period);
    const std::vector<double> divided{clock[37] + 430e-12, clock[53] + 410e-12};
    const measure::FitDivider fit = measure::fit_divider(clock, divided, 25.1e-9, 30e-9, 16);
    check.near("fit ring period, ps", fit.ring_period * 1e12, 1250.0, 1e-6);
    check.near("fit first delay, ps", fit.first_delay * 1e12, 430.0, 1e-6);
    check.near("fit delay, ps", fit.delay * 1e12, 410.0, 1e-6);
    check.that("fit first count 18", fit.first_count == 18);
    check.near("fit ratio", fit.ratio, 15.984, 1e-9);
    check.that("enable just after a clock edge counts one edge fewer",
               measure::fit_divider(clock, divided, 26.01e-9, 30e-9, 16).first_count == 17);
    check.fails("fit with too few clock edges", [&] { measure::fit_divider(clock, divided, 25.1e-9, 70e-9, 16); });
    check.fails("fit with one divided edge", [&] { measure::fit_divider(clock, {divided[0]}, 25.1e-9, 30e-9, 16); });

    // Buffer delay over the last edges only, each answered before the next source edge
    std::vector<double> source, buffered;
    for (int k = 0; k < 30; ++k) {
      source.push_back(5e-9 + k * 20e-9);
      buffered.push_back(source.back() + (k < 10 ? 300e-12 : (120.0 + k) * 1e-12));
    }
    source.push_back(605e-9);
    check.near("buffer delay over the last 20, ps", measure::buffer_delay(source, buffered, 20) * 1e12, 139.5, 1e-6);
    check.near("buffer delay over the last 5, ps", measure::buffer_delay(source, buffered, 5) * 1e12, 147.0, 1e-6);
    check.fails("buffer delay with too few edges", [&] { measure::buffer_delay(source, buffered, 31); });
    check.fails("buffer answering after the next source edge", [] {
      measure::buffer_delay({0.0, 20e-9, 40e-9}, {25e-9, 45e-9}, 3);
    });

    // Ring segments in both orders, and a segment too short
    const measure::SegmentRule rule{1, 5, 0.2e-9, 2};
    for (const auto& pair : {std::vector<double>{500e6, 800e6}, std::vector<double>{800e6, 500e6}}) {
      const std::vector<double> found = measure::segment_frequencies(
          measure::crossings(staircase(pair[0], pair[1], 20e-9, 32e-9), 0.0), {0.0, 20e-9}, 32e-9, rule);
      const std::string label = pair[0] < pair[1] ? " (rising)" : " (falling)";
      check.near("first segment, MHz" + label, found.at(0) / 1e6, pair[0] / 1e6, 0.05);
      check.near("second segment, MHz" + label, found.at(1) / 1e6, pair[1] / 1e6, 0.05);
    }
    check.fails("segment too short", [&] {
      measure::segment_frequencies(measure::crossings(staircase(500e6, 800e6, 20e-9, 23e-9), 0.0), {0.0, 20e-9}, 23e-9,
                                   rule);
    });

    // Settling of an exponential, positive and negative
    for (const double final_value : {20e-6, -50e-6}) {
      const measure::Trace rise = sampled(
          [&](double t) { return t < 100e-9 ? 0.0 : final_value * (1.0 - std::exp(-(t - 100e-9) / 20e-9)); }, 1e-6,
          0.5e-9);
      const measure::Settling settled = measure::settling_time(rise, 100e-9, 1e-6, 0.01, 200e-9);
      check.near("settling time, ns", settled.time * 1e9, 20.0 * std::log(100.0), 0.5);
      check.near("final value, uA", settled.final_value * 1e6, final_value * 1e6, 1e-6);
    }
    check.fails("unsettled ramp", [] {
      measure::settling_time(sampled([](double t) { return 1.0 + t / 1e-6; }, 1e-6, 1e-9), 0.0, 1e-6, 0.01, 200e-9);
    });
    check.fails("run shorter than the settling", [] {
      measure::settling_time(sampled([](double) { return 1.0; }, 1e-6, 1e-9), 0.0, 2e-6, 0.01, 200e-9);
    });
    check.fails("settles at zero", [] {
      measure::settling_time(sampled([](double) { return 0.0; }, 1e-6, 1e-9), 0.0, 1e-6, 0.01, 200e-9);
    });

    // Filter values from a known network, and a sign or phase that must fail
    {
      const double r = 12e3, c1 = 30e-12, c2 = 0.8e-12, frequency = 1e6;
      const std::complex<double> s(0.0, 2.0 * pi * frequency);
      const std::complex<double> admittance = s * c2 + 1.0 / (r + 1.0 / (s * c1));
      const std::complex<double> zero_ratio = 1.0 / (1.0 + s * r * c1);
      const measure::FilterValues found = measure::filter_values(admittance, zero_ratio, frequency);
      check.near("filter R, kOhm", found.r / 1e3, 12.0, 1e-9);
      check.near("filter C1, pF", found.c1 * 1e12, 30.0, 1e-9);
      check.near("filter C2, pF", found.c2 * 1e12, 0.8, 1e-9);
      check.fails("filter with the admittance's sign turned", [&] {
        measure::filter_values(-admittance, zero_ratio, frequency);
      });
      check.fails("filter without phase", [] { measure::filter_values({0.0, 1e-4}, {0.5, 0.0}, 1e6); });
    }

    // Pole of a single-pole response, and a flat one
    {
      std::vector<double> frequencies, magnitudes;
      for (int k = 0; k <= 100; ++k) {
        frequencies.push_back(1e5 * std::pow(10.0, k / 20.0));
        magnitudes.push_back(1.0 / std::abs(std::complex<double>(1.0, frequencies.back() / 80e6)));
      }
      check.near("pole, MHz", measure::pole_from_response(frequencies, magnitudes) / 1e6, 80.0, 0.8);
      check.fails("flat response", [] { measure::pole_from_response({1e5, 1e6, 1e7}, {1.0, 1.0, 0.99}); });
      check.fails("response of one point", [] { measure::pole_from_response({1e5}, {1.0}); });
    }

    // Window edges, and the narrower side in both orders
    check.near("window edge, ns", measure::window_edge({0.4, 0.5, 0.6, 0.7}, {true, true, false, false}), 0.55, 1e-12);
    check.fails("window never left", [] { measure::window_edge({0.4, 0.5, 0.6}, {true, true, true}); });
    check.fails("window never entered", [] { measure::window_edge({0.4, 0.5, 0.6}, {false, false, false}); });
    check.fails("window entered again", [] { measure::window_edge({0.4, 0.5, 0.6}, {true, false, true}); });
    check.near("lock window, leading narrower, ns", measure::lock_window(0.7, 0.6, 0.8), 1.4, 1e-12);
    check.near("lock window, lagging narrower, ns", measure::lock_window(0.6, 0.7, 0.8), 1.4, 1e-12);

    // Divider count and delay
    {
      std::vector<double> edges;
      for (int k = 0; k < 30; ++k) edges.push_back(k * period);
      const measure::DividerTiming timing = measure::divider_timing(edges, 0.6e-9, 17 * period + 0.4e-9, period);
      check.that("divider count 17", timing.count == 17);
      check.near("divider delay, ps", timing.delay * 1e12, 400.0, 1e-6);
      check.fails("divided edge before any clock edge", [&] {
        measure::divider_timing(edges, 20 * period + 0.1e-9, 20 * period + 0.5e-9, period);
      });
      check.fails("divider delay beyond a period", [&] {
        measure::divider_timing({0.0, period}, -0.1e-9, period + 1.5e-9, period);
      });
    }
  });
}
