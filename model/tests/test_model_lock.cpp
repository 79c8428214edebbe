// Lock from reset on the synthetic set
#include <cmath>

#include "loop/linear.hpp"
#include "loop/loop.hpp"
#include "loop/runs.hpp"
#include "model_support.hpp"

using namespace slarix;

int main(int argc, char** argv) {
  test::Checks check("model_lock");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_lock CASES");
    const loop::Parameters params = loop::read_parameters(std::string(argv[1]) + "/synthetic.params");

    // Search, close and lock at both ends of the range
    for (const int ratio : {10, 16}) {
      loop::Loop model(params);
      const double release = loop::start_from_reset(model, {ratio, std::nullopt});
      const loop::LockRun run = loop::run_to_lock(model, release, 40e-6);
      const loop::LockPoint point = loop::find_lock_point(params, ratio);
      std::printf("model_lock: N = %d, band %d, closed at %.2f us, lock at %.2f us, vctrl %.4f V\n", ratio, run.band,
                  run.closed * 1e6, run.lock * 1e6, run.vctrl);
      const std::string name = "N = " + std::to_string(ratio);
      check.that(name + " locks without cal_fail", run.locked && !run.cal_fail);
      check.that(name + " band by the search rule", run.band == point.band);
      check.that(name + " lock within 40 us", run.lock > 0.0 && run.lock < 40e-6);
      check.near(name + " vctrl near the lock point", run.vctrl, point.vctrl, 0.01);

      // Hold lock and the ratio
      model.run_until(model.time() + 5e-6);
      check.that(name + " still locked 5 us later", model.outputs().lock && !model.outputs().lol);
      const auto& edges = model.divided_edges();
      const double period = edges.back() - edges[edges.size() - 2];
      check.near(name + " divided period is the reference period", period, 20e-9, 0.5e-12);
      check.near(name + " ring at N times the reference", model.ring_hz(), ratio * 50e6, 0.001 * ratio * 50e6);
    }

    // A stuck converter and a ring 20 % slow must end in cal_fail
    {
      loop::Faults faults;
      faults.kvco_scale = 0.0;
      loop::Loop model(params, faults);
      const double release = loop::start_from_reset(model, {16, std::nullopt});
      const loop::LockRun run = loop::run_to_lock(model, release, 60e-6);
      std::printf("model_lock: Kvco = 0, cal_fail %d after %.2f us\n", run.cal_fail, (model.time() - release) * 1e6);
      check.that("Kvco = 0 sets cal_fail and never locks", run.cal_fail && !run.locked);
    }
    {
      loop::Faults faults;
      faults.ring_fast = -0.2;
      loop::Loop model(params, faults);
      const double release = loop::start_from_reset(model, {16, std::nullopt});
      const loop::LockRun run = loop::run_to_lock(model, release, 40e-6);
      check.that("ring 20 % slow ends at band 31 with cal_fail", run.cal_fail && run.band == 31);
    }

    // The reference stops for 2 us: lock is lost, lol stays, and the loop locks again
    {
      loop::Loop model(params);
      const double release = loop::start_from_reset(model, {16, std::nullopt});
      loop::run_to_lock(model, release, 40e-6);
      const double stop = model.time() + 1e-6;
      model.stop_reference(stop, stop + 2e-6);
      model.run_until(stop + 2.5e-6);
      while (model.outputs().lock && model.time() < stop + 10e-6) model.run_until_change(stop + 10e-6, loop::out_lock);
      check.that("lock drops after the reference returns", !model.outputs().lock && model.outputs().lol);
      const loop::LockRun again = loop::run_to_lock(model, release, model.time() - release + 40e-6);
      check.that("relocks with lol sticky", again.locked && model.outputs().lol);
    }
  });
}
