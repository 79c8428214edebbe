// Free-running ring, divider and start-up against their closed forms
#include <cmath>

#include "loop/blocks.hpp"
#include "loop/loop.hpp"
#include "loop/runs.hpp"
#include "model_support.hpp"

using namespace slarix;

namespace {

// Run to the first rise of osc_en and then a little past the logic's delay
double start_ring(loop::Loop& model) {
  loop::start_from_reset(model, {16, std::nullopt});
  while (!model.outputs().osc_en) {
    if (!model.run_until_change(model.time() + 5e-6, loop::out_osc_en)) throw std::runtime_error("osc_en never rose");
  }
  model.run_until(model.time() + 1e-9);
  return model.ring_started();
}

}  // namespace

int main(int argc, char** argv) {
  test::Checks check("model_ring");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_ring CASES");
    const std::string cases = argv[1];
    loop::Parameters params = loop::read_parameters(cases + "/synthetic.params");
    const loop::RingTable ring(params);

    // Unlisted bands take the period linear in the word
    for (const double v : {0.4, 0.846, 1.3}) {
      const double period = 0.5 * (1.0 / ring.frequency(0, v) + 1.0 / ring.frequency(8, v));
      check.near("band 4 period at " + std::to_string(v) + " V", 1.0 / ring.frequency(4, v), period, 1e-18);
    }
    check.near("band 16 holds its end value above the table", ring.frequency(16, 2.5), ring.frequency(16, 1.6), 1e-3);

    // Phase of the free-running ring with the start-ups made instant
    params.bias_start = 0.0;
    params.tail_start = 0.0;
    {
      loop::Loop model(params);
      start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      check.near("ring runs band 16 at vmid", model.ring_hz(), f, 1e-3);
      const double t0 = model.time();
      const double phase0 = model.ring_cycles();
      model.run_until(t0 + 1.0e-6);
      check.near("phase over 1 us equals f t", model.ring_cycles() - phase0, f * 1.0e-6, 1e-6);

      // Divided edges every 16 ring periods, the first after divider_first_count periods and the delay
      const auto& edges = model.divided_edges();
      check.that("divided edges during the first window", edges.size() > 20);
      check.near("first divided edge", edges.front() - model.ring_started(),
                 params.divider_first_count / f + params.divider_delay, 1e-15);
      check.near("divided period is 16 ring periods", edges[10] - edges[9], 16.0 / f, 1e-15);
    }

    // Tail start-up: phase f (t - tau (1 - exp(-t / tau))), tau a 1 % settling time over ln 100
    {
      params.tail_start = 200e-9;
      loop::Loop model(params);
      const double started = start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      const double tau = params.tail_start / std::log(100.0);
      for (const double t : {20e-9, 100e-9, 400e-9}) {
        model.run_until(started + t);
        check.near("phase " + std::to_string(t * 1e9) + " ns after osc_en with the tail starting", model.ring_cycles(),
                   f * (t - tau * (1.0 - std::exp(-t / tau))), 1e-6);
      }
      params.tail_start = 0.0;
    }

    // The first divided edge 4 ns early, and the edges after it on their own count
    {
      loop::Faults faults;
      faults.first_edge_early = 4e-9;
      loop::Loop model(params, faults);
      start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      model.run_until(model.time() + 200e-9);
      const auto& edges = model.divided_edges();
      check.near("first divided edge 4 ns early", edges.front() - model.ring_started(),
                 params.divider_first_count / f + params.divider_delay - 4e-9, 1e-15);
      check.near("second divided edge on its own count", edges[1] - edges[0], 16.0 / f + 4e-9, 1e-15);
    }

    // Faults: a ring 1 % fast, the divider at N - 1, one edge in eight swallowed
    {
      loop::Faults faults;
      faults.ring_fast = 0.01;
      faults.divider_short = true;
      loop::Loop model(params, faults);
      start_ring(model);
      const double f = 1.01 * ring.frequency(16, params.vmid);
      check.near("ring 1 % fast", model.ring_hz(), f, 1e-3);
      model.run_until(model.time() + 1e-6);
      const auto& edges = model.divided_edges();
      check.near("divider at N - 1", edges[10] - edges[9], 15.0 / f, 1e-15);
    }
    {
      loop::Faults faults;
      faults.divider_drop = true;
      loop::Loop model(params, faults);
      start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      model.run_until(model.time() + 1e-6);
      const auto& edges = model.divided_edges();
      int long_periods = 0;
      for (std::size_t i = 1; i <= 16; ++i) {
        const double ratio = (edges[i] - edges[i - 1]) * f;
        if (std::abs(ratio - 17.0) < 1e-6) ++long_periods;
        else if (std::abs(ratio - 16.0) > 1e-6) check.that("divided period of 16 or 17 ring periods", false);
      }
      check.that("two periods of 17 in sixteen", long_periods == 2);
    }

    // A ratio 0.5 % long in every period
    {
      loop::Faults faults;
      faults.ratio_offset = 0.005;
      loop::Loop model(params, faults);
      start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      model.run_until(model.time() + 1e-6);
      const auto& edges = model.divided_edges();
      check.near("divided period of 16.08 ring periods", edges[10] - edges[9], 16.08 / f, 1e-15);
      check.near("next divided period the same", edges[11] - edges[10], 16.08 / f, 1e-15);
    }

    // A ring made 2 % fast in a run
    {
      loop::Faults faults;
      loop::Loop model(params, faults);
      start_ring(model);
      const double f = ring.frequency(16, params.vmid);
      model.run_until(model.time() + 1e-6);
      faults.ring_fast = 0.02;
      model.set_faults(faults);
      model.run_until(model.time() + 100e-9);
      check.near("ring 2 % fast after the change", model.ring_hz(), 1.02 * f, 1e-3);
      faults.ref_offset = 0.01;
      test::expect_error(check, "reference offset changed in a run", [&] { model.set_faults(faults); });
      faults.ref_offset = 0.0;
      faults.divider_error = 0.2;
      test::expect_error(check, "divider error of 20 % in a run", [&] { model.set_faults(faults); });
    }
  });
}
