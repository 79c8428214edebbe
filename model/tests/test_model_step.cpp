// Phase-step response against the second-order loop
#include <cmath>

#include "loop/loop.hpp"
#include "loop/runs.hpp"
#include "model_support.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;

// A linear ring of 200 MHz/V and an ideal pump, with C2, the converter pole and the sampling delay made small
loop::Parameters second_order(double natural_hz, double damping) {
  const double kvco = 200e6;
  const double icp = 100e-6;
  const double ratio = 16;
  const double wn = 2.0 * pi * natural_hz;

  loop::Parameters params;
  params.corner = "second_order";
  params.vdd = 1.8;
  params.ref_hz = 50e6;
  params.vmid = 0.846;
  params.vctrl_min = 0.4;
  params.vctrl_max = 1.3;
  params.ring_vctrl = {0.0, 1.8};
  const std::vector<double> row = {800e6 - kvco * 0.846, 800e6 + kvco * (1.8 - 0.846)};
  params.ring_band_hz[0] = row;
  params.ring_band_hz[31] = row;
  params.ring_pole_hz = 1e9;
  params.pump_vctrl = {0.0};
  params.pump_up = {icp};
  params.pump_dn = {icp};
  params.pfd_reset = 0.5e-9;
  params.pfd_window = 5e-9;
  params.divider_delay = 0.3e-9;
  params.divider_first_count = 18;
  params.filter_c1 = icp * kvco / (ratio * wn * wn);
  params.filter_r = 2.0 * damping / (wn * params.filter_c1);
  params.filter_c2 = 1e-12;
  params.bias_start = 0.0;
  params.tail_start = 0.0;
  return params;
}

}  // namespace

int main() {
  test::Checks check("model_step");
  return test::run_suite(check, [&] {
    const double natural_hz = 100e3;
    const double damping = 0.7;
    const double step = 1e-9;
    const int cycles = 400;
    const loop::Parameters params = second_order(natural_hz, damping);
    std::printf("model_step: R = %.1f ohm, C1 = %.4g F, fn = %.0f kHz, zeta = %.2f\n", params.filter_r,
                params.filter_c1, natural_hz / 1e3, damping);

    // Lock at a preset band, since every band is the same ring
    loop::Loop model(params);
    const double release = loop::start_from_reset(model, {16, 20});
    const loop::LockRun run = loop::run_to_lock(model, release, 40e-6);
    check.that("locks at the preset band", run.locked && !run.cal_fail);
    const loop::StepRun response = loop::run_step(model, step, cycles, 10, 0.1e-12, 1000, 200e-6);

    // Error of a type-II loop after a phase step: exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    const double wn = 2.0 * pi * natural_hz;
    const double wd = wn * std::sqrt(1.0 - damping * damping);
    const double period = 1.0 / params.ref_hz;
    double worst = 0.0;
    int worst_cycle = 0;
    for (int k = 0; k < cycles; ++k) {
      const double t = k * period;
      const double expected =
          step * std::exp(-damping * wn * t) * (std::cos(wd * t) - damping / std::sqrt(1.0 - damping * damping) * std::sin(wd * t));
      const double got = response.offsets[k] - response.settled_offset;
      if (std::abs(got - expected) > worst) {
        worst = std::abs(got - expected);
        worst_cycle = k;
      }
      if (k % 50 == 0) std::printf("model_step: cycle %d, offset %.1f ps, second order %.1f ps\n", k, got * 1e12, expected * 1e12);
    }
    std::printf("model_step: largest gap %.2f ps at cycle %d\n", worst * 1e12, worst_cycle);
    // The proportional path moves the divided edge a little within the first cycle, which the continuous form leaves out
    check.near("first offset within 1 % of the step", response.offsets[0] - response.settled_offset, step, 0.01 * step);
    check.that("every offset within 1 % of the step of the second-order response", worst < 0.01 * step);

    // The same loop with the step reversed mirrors the response
    loop::Loop mirror(params);
    const double mirror_release = loop::start_from_reset(mirror, {16, 20});
    loop::run_to_lock(mirror, mirror_release, 40e-6);
    const loop::StepRun reversed = loop::run_step(mirror, -step, cycles, 10, 0.1e-12, 1000, 200e-6);
    double asymmetry = 0.0;
    for (int k = 0; k < cycles; ++k) {
      asymmetry = std::max(asymmetry, std::abs((reversed.offsets[k] - reversed.settled_offset) +
                                               (response.offsets[k] - response.settled_offset)));
    }
    std::printf("model_step: largest sum of the two responses %.2f ps\n", asymmetry * 1e12);
    check.that("an early step mirrors a late one within 1 % of the step", asymmetry < 0.01 * step);
  });
}
