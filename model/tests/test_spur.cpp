// Reference spur tests
#include <cmath>
#include <cstdio>
#include <vector>

#include "check.hpp"
#include "measure/edges.hpp"
#include "measure/spur.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double reference_period = 20e-9;

// Rising edges of a clock near ratio times the reference whose phase carries
// beta sin(2 pi f t + start), found by fixed-point iteration on
// 2 pi t / T + phi(t) = 2 pi i
std::vector<double> modulated_edges(int ratio, double beta, double modulation, double start,
                                    std::size_t count, double frequency_error = 0.0) {
  const double period = reference_period / ratio / (1.0 + frequency_error);
  std::vector<double> edges;
  for (std::size_t i = 0; i < count; ++i) {
    const double ideal = 0.3e-9 + period * static_cast<double>(i);
    double t = ideal;
    for (int pass = 0; pass < 8; ++pass) {
      t = ideal - period * beta * std::sin(2 * pi * modulation * t + start) / (2 * pi);
    }
    edges.push_back(t);
  }
  return edges;
}

double expected_dbc(double beta) { return 20.0 * std::log10(beta / 2.0); }

// Rising edges whose phase repeats every reference cycle with a fundamental of beta and strong
// second and third harmonics, as a pump pulse followed by a slow decline gives. The phase is set
// edge by edge, so the fundamental of the sampled phase is beta exactly.
std::vector<double> pattern_edges(int ratio, double beta, std::size_t count, double frequency_error) {
  const double period = reference_period / ratio / (1.0 + frequency_error);
  std::vector<double> edges;
  for (std::size_t i = 0; i < count; ++i) {
    const double cycle = 2 * pi * static_cast<double>(i % ratio) / ratio;
    const double phase = beta * std::sin(cycle + 0.4) + 3 * beta * std::sin(2 * cycle + 1.3) +
                         2 * beta * std::cos(3 * cycle + 0.2);
    edges.push_back(0.3e-9 + period * static_cast<double>(i) - period * phase / (2 * pi));
  }
  return edges;
}

}  // namespace

int main() {
  test::Checks check("spur");
  return test::run_suite(check, [&] {    const double beta = 0.0632;
    const std::vector<double> reference = test::regular_edges(0.0, reference_period, 26);

    // Read a known phase modulation at 800 MHz
    for (const double start : {0.0, 1.1, 2.0}) {
      const std::vector<double> clock = modulated_edges(16, beta, 50e6, start, 16 * 26);
      const measure::SpurFigures figures = measure::reference_spur(reference, clock, 20);
      char label_text[64];
      std::snprintf(label_text, sizeof label_text, "800 MHz, start phase %.1f rad", start);
      const std::string label = label_text;
      check.near(label + ", spur dBc", figures.spur_dbc, expected_dbc(beta), 0.05);
      check.that(label + ", ratio 16", figures.ratio == 16);
      check.that(label + ", 320 samples", figures.samples == 320);
    }

    // Double beta, expect 6 dB more
    {
      const measure::SpurFigures single =
          measure::reference_spur(reference, modulated_edges(16, beta, 50e6, 0.4, 16 * 26), 20);
      const measure::SpurFigures twice =
          measure::reference_spur(reference, modulated_edges(16, 2 * beta, 50e6, 0.4, 16 * 26), 20);
      check.near("twice beta, dB above", twice.spur_dbc - single.spur_dbc, 6.02, 0.1);
      check.near("beta read back, rad", single.beta, beta, 0.002);
    }

    // Remove the drift of a loop not quite settled
    {
      const measure::SpurFigures figures =
          measure::reference_spur(reference, modulated_edges(16, beta, 50e6, 0.4, 16 * 26, 2e-4), 20);
      check.near("output 0.02 % fast, spur dBc", figures.spur_dbc, expected_dbc(beta), 0.05);
    }

    // Read a few cycles in lock, with the output drifting either way
    for (const std::size_t cycles : {2, 3}) {
      for (const double error : {3e-4, -3e-4}) {
        const std::vector<double> few(reference.end() - static_cast<long>(cycles) - 1, reference.end());
        char label_text[96];
        std::snprintf(label_text, sizeof label_text, "%zu cycles, output %+.2f %%", cycles, error * 100);
        const std::string label = label_text;
        const measure::SpurFigures sine =
            measure::reference_spur(few, modulated_edges(16, beta, 50e6, 0.4, 16 * 26, error), cycles);
        check.near(label + ", sine, spur dBc", sine.spur_dbc, expected_dbc(beta), 0.05);
        check.that(label + ", sine, samples", sine.samples == 16 * cycles);
        const measure::SpurFigures doubled =
            measure::reference_spur(few, modulated_edges(16, 2 * beta, 50e6, 0.4, 16 * 26, error), cycles);
        check.near(label + ", twice beta, dB above", doubled.spur_dbc - sine.spur_dbc, 6.02, 0.05);
        // A straight line through the edges themselves takes part of the harmonics into the bin
        const measure::SpurFigures pattern =
            measure::reference_spur(few, pattern_edges(16, beta, 16 * 26, error), cycles);
        check.near(label + ", pattern with harmonics, spur dBc", pattern.spur_dbc, expected_dbc(beta), 0.05);
      }
    }
    check.fails("one reference cycle", [&] {
      const std::vector<double> one(reference.end() - 2, reference.end());
      measure::reference_spur(one, modulated_edges(16, beta, 50e6, 0.0, 16 * 26), 1);
    });

    // Read 500 MHz and a weaker spur
    {
      const measure::SpurFigures figures =
          measure::reference_spur(reference, modulated_edges(10, 0.002, 50e6, 0.7, 10 * 26), 20);
      check.near("500 MHz, spur dBc", figures.spur_dbc, expected_dbc(0.002), 0.05);
      check.that("500 MHz, ratio 10", figures.ratio == 10);
    }

    // Keep other tones out of the reference bin
    for (const double tone : {100e6, 25e6}) {
      const measure::SpurFigures figures =
          measure::reference_spur(reference, modulated_edges(16, beta, tone, 0.3, 16 * 26), 20);
      check.that("tone at " + std::to_string(static_cast<int>(tone / 1e6)) + " MHz stays below -70 dBc",
                 figures.spur_dbc < -70.0);
    }

    // Sample a waveform whose falling edges carry no modulation
    {
      const std::vector<double> rising = modulated_edges(16, beta, 50e6, 0.9, 16 * 26);
      std::vector<double> falling;
      for (std::size_t i = 0; i < rising.size(); ++i) {
        falling.push_back(0.3e-9 + 0.625e-9 + 1.25e-9 * static_cast<double>(i));
      }
      const std::vector<double> time = test::time_grid(26 * reference_period, 1.25e-9 / 200, 21);
      measure::Trace phase{"ph0", time, test::clock_wave(time, rising, falling, 1.8, 60e-12)};
      const std::vector<double> edges = measure::rising_edges(phase, measure::half_supply(1.8));
      const measure::SpurFigures figures = measure::reference_spur(reference, edges, 20);
      check.near("sampled waveform, spur dBc", figures.spur_dbc, expected_dbc(beta), 0.5);
    }

    // Read the floor of a clean clock at 50 samples a cycle
    {
      const std::vector<double> rising = test::regular_edges(0.3e-9, 1.25e-9, 16 * 26);
      const std::vector<double> falling = test::regular_edges(0.3e-9 + 0.625e-9, 1.25e-9, 16 * 26);
      const std::vector<double> time = test::time_grid(26 * reference_period, 1.25e-9 / 50, 22);
      measure::Trace phase{"ph0", time, test::clock_wave(time, rising, falling, 1.8, 60e-12)};
      const std::vector<double> edges = measure::rising_edges(phase, measure::half_supply(1.8));
      const measure::SpurFigures figures = measure::reference_spur(reference, edges, 20);
      check.that("clean clock at 50 samples a cycle reads below -60 dBc (" +
                     std::to_string(figures.spur_dbc) + ")",
                 figures.spur_dbc < -60.0);
    }

    // Refuse a clock off lock and short records
    check.fails("clock at 16.5 times the reference", [&] {
      const double period = reference_period / 16.5;
      measure::reference_spur(reference, test::regular_edges(0.1e-9, period, 440), 20);
    });
    check.fails("too few reference edges", [&] {
      const std::vector<double> few(reference.begin(), reference.begin() + 15);
      measure::reference_spur(few, modulated_edges(16, beta, 50e6, 0.0, 16 * 26), 20);
    });
    check.fails("clock record ends inside the window", [&] {
      measure::reference_spur(reference, modulated_edges(16, beta, 50e6, 0.0, 16 * 20), 20);
    });
  });
}
