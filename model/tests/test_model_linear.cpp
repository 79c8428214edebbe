// Crossover and phase margin against the closed form
#include <cmath>

#include "loop/blocks.hpp"
#include "loop/linear.hpp"
#include "model_support.hpp"

using namespace slarix;

int main(int argc, char** argv) {
  test::Checks check("model_linear");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_linear CASES");
    const double pi = 3.14159265358979323846;

    // With C2 and the converter pole negligible, |L| = A sqrt(1 + (w / wz)^2) / w^2 with A = Icp Kvco / (N C1)
    loop::LinearLoop loop;
    loop.r = 12e3;
    loop.c1 = 20e-12;
    loop.c2 = 1e-20;
    loop.icp = 100e-6;
    loop.kvco_hz_per_v = 200e6;
    loop.ratio = 16;
    loop.ref_hz = 50e6;
    loop.pole_hz = 0.0;
    loop.sampling_delay = false;

    // Solve w^4 = A^2 (1 + w^2 / wz^2) for w^2: A = 6.25e13 s^-2, wz = 4.1667e6 s^-1, fc = 2.4718 MHz
    const double a = loop.icp * loop.kvco_hz_per_v / (loop.ratio * loop.c1);
    const double wz = 1.0 / (loop.r * loop.c1);
    const double w2 = 0.5 * (a * a / (wz * wz) + std::sqrt(std::pow(a * a / (wz * wz), 2) + 4.0 * a * a));
    const double crossover = std::sqrt(w2) / (2.0 * pi);
    const double margin = std::atan(std::sqrt(w2) / wz) * 180.0 / pi;
    std::printf("model_linear: closed form fc = %.4f MHz, margin = %.2f deg\n", crossover / 1e6, margin);
    check.near("closed form gives 2.4718 MHz", crossover / 1e6, 2.4718, 1e-3);
    check.near("crossover without delay", loop.crossover_hz(), crossover, 1e-4 * crossover);
    check.near("margin without delay", loop.phase_margin_deg(), margin, 0.01);

    // The delay exp(-s T / 2) leaves the crossover and takes w T / 2 of phase (8.90 degrees here)
    loop.sampling_delay = true;
    check.near("crossover with delay", loop.crossover_hz(), crossover, 1e-4 * crossover);
    check.near("margin with delay", loop.phase_margin_deg(), margin - 180.0 * crossover / loop.ref_hz, 0.01);

    // With C2, the pole and the delay, the unwrapped margin agrees with arg L at the crossover
    loop.c2 = 1.3e-12;
    loop.pole_hz = 150e6;
    const double fc = loop.crossover_hz();
    check.near("|L| is 1 at the crossover", std::abs(loop.open_loop(fc)), 1.0, 1e-9);
    check.near("margin equals 180 + arg L", loop.phase_margin_deg(), 180.0 + std::arg(loop.open_loop(fc)) * 180.0 / pi,
               1e-9);
    check.that("C2, the pole and the delay cost margin", loop.phase_margin_deg() < margin - 180.0 * crossover / loop.ref_hz);

    // Lock point of the synthetic set: band by the search rule, vctrl on the table
    const loop::Parameters params = loop::read_parameters(std::string(argv[1]) + "/synthetic.params");
    for (const int ratio : {10, 16}) {
      const loop::LockPoint point = loop::find_lock_point(params, ratio);
      const loop::RingTable ring(params);
      std::printf("model_linear: N = %d, band %d, vctrl %.4f V, Kvco %.1f MHz/V\n", ratio, point.band, point.vctrl,
                  point.kvco_hz_per_v / 1e6);
      check.near("output at the lock point, N = " + std::to_string(ratio), ring.frequency(point.band, point.vctrl),
                 ratio * 50e6, 1.0);
      check.that("band at vmid not fast, N = " + std::to_string(ratio), ring.frequency(point.band, params.vmid) <= ratio * 50e6);
      check.that("band above fast, N = " + std::to_string(ratio), ring.frequency(point.band + 1, params.vmid) > ratio * 50e6);
    }
  });
}
