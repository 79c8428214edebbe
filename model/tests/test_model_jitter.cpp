// Noise transfers and integrated jitter
#include <cmath>

#include "loop/linear.hpp"
#include "model_support.hpp"

using namespace slarix;

int main(int argc, char** argv) {
  test::Checks check("model_jitter");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_jitter CASES");
    const std::string cases = argv[1];
    const double pi = 3.14159265358979323846;
    const loop::Parameters params = loop::read_parameters(cases + "/synthetic.params");
    const loop::LinearLoop loop = loop::linear_loop(params, loop::find_lock_point(params, 16));
    const double fc = loop.crossover_hz();

    // A flat output edge density integrates to sqrt(S (25 MHz - 10 kHz)) with no loop shaping
    loop::NoiseFile noise;
    noise.corner = "flat";
    noise.carrier_hz = 800e6;
    noise.ring_qmax = 1e-13;
    noise.offsets_hz = {1e3, 1e8};
    noise.sources.push_back({"buffers", loop::NoiseKind::OutputTime, {1e-31, 1e-31}});
    loop::JitterFigures flat = loop::integrate_jitter(loop, noise, 10e3, 25e6);
    check.near("flat output edge noise", flat.total_s, std::sqrt(1e-31 * (25e6 - 10e3)), 1e-6 * flat.total_s);

    // Two sources add in power, and doubling the density raises the jitter by sqrt 2
    noise.sources.push_back({"more", loop::NoiseKind::OutputTime, {2e-31, 2e-31}});
    flat = loop::integrate_jitter(loop, noise, 10e3, 25e6);
    check.near("second source at twice the density", flat.sources_s[1].second, std::sqrt(2.0) * flat.sources_s[0].second,
               1e-6 * flat.total_s);
    check.near("total in quadrature", flat.total_s, std::sqrt(3e-31 * (25e6 - 10e3)), 1e-6 * flat.total_s);

    // Input edges pass below the crossover and are cut above it, ring phase the other way round
    const double scale = std::pow(2.0 * pi * 800e6, 2);
    check.near("input edges pass at 10 kHz", loop.gain_squared(loop::NoiseKind::InputTime, 10e3, noise) / scale, 1.0, 0.01);
    check.that("input edges cut at 20 fc",
               loop.gain_squared(loop::NoiseKind::InputTime, 20 * fc, noise) / scale < 0.01);
    check.that("ring phase cut at 10 kHz", loop.gain_squared(loop::NoiseKind::OutputPhase, 10e3, noise) < 1e-3);
    check.near("ring phase passes at 40 fc", loop.gain_squared(loop::NoiseKind::OutputPhase, 40 * fc, noise), 1.0, 0.05);

    // Pump current at low offsets: the loop turns it into input phase of 2 pi i / Icp, times N
    const double pump = loop.gain_squared(loop::NoiseKind::PumpCurrent, 1e3, noise);
    check.near("pump noise at 1 kHz, (2 pi N / Icp)^2", pump, std::pow(2.0 * pi * 16 / loop.icp, 2), 0.01 * pump);

    // Offsets that miss part of the band, or a carrier of another ratio, must fail
    noise.offsets_hz = {20e3, 1e8};
    test::expect_error(check, "offsets above 10 kHz", [&] { loop::integrate_jitter(loop, noise, 10e3, 25e6); });
    noise.offsets_hz = {1e3, 1e8};
    noise.carrier_hz = 500e6;
    test::expect_error(check, "carrier of another ratio", [&] { loop::integrate_jitter(loop, noise, 10e3, 25e6); });

    // The synthetic sources, printed for the log
    const loop::NoiseFile synthetic = loop::read_noise(cases + "/synthetic.noise");
    const loop::JitterFigures figures = loop::integrate_jitter(loop, synthetic, 10e3, 25e6);
    double sum = 0.0;
    for (const auto& [name, value] : figures.sources_s) {
      std::printf("model_jitter: synthetic %s %.3f ps\n", name.c_str(), value * 1e12);
      sum += value * value;
    }
    check.near("synthetic total in quadrature", figures.total_s, std::sqrt(sum), 1e-18);
  });
}
