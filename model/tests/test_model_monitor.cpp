// Frequency monitor through the loop model
#include <cmath>
#include <cstdint>

#include "loop/loop.hpp"
#include "loop/runs.hpp"
#include "model_support.hpp"

using namespace slarix;

namespace {

struct MonitorResult {
  bool locked = false;
  int status = 0;
  int error = 0;
};

// Lock at N = 16, run the monitor once and read STATUS and the signed count error
MonitorResult run_monitor(const loop::Parameters& params, const loop::Faults& faults) {
  loop::Loop model(params, faults);
  const double release = loop::start_from_reset(model, {16, std::nullopt});
  MonitorResult result;
  result.locked = loop::run_to_lock(model, release, 40e-6).locked;
  model.write_register(model.time(), loop::reg_ctrl, 0x0d);
  model.run_until(model.time() + 4200 * model.reference_period());
  result.status = loop::read_register(model, loop::reg_status);
  const int low = loop::read_register(model, loop::reg_monitor_low);
  result.error = static_cast<std::int16_t>((loop::read_register(model, loop::reg_monitor_high) << 8) | low);
  return result;
}

}  // namespace

int main(int argc, char** argv) {
  test::Checks check("model_monitor");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_monitor CASES");
    const loop::Parameters params = loop::read_parameters(std::string(argv[1]) + "/synthetic.params");

    // Divider ratio errors of 0, +-0.3 % and +-0.5 %, and one edge dropped in eight periods (+0.78 %)
    struct Case {
      const char* name;
      double error;
      bool drop;
      bool flagged;
    };
    const Case cases[] = {
        {"clean lock", 0.0, false, false},  {"+0.3 %", 0.003, false, false}, {"-0.3 %", -0.003, false, false},
        {"+0.5 %", 0.005, false, true},     {"-0.5 %", -0.005, false, true}, {"one edge in eight", 0.0, true, true},
    };
    for (const Case& item : cases) {
      loop::Faults faults;
      faults.divider_error = item.error;
      faults.divider_drop = item.drop;
      const MonitorResult result = run_monitor(params, faults);
      const double expected = 512.0 * 16 * (item.drop ? 1.0 / 128 : item.error);
      std::printf("model_monitor: %s, status 0x%02x, error %d counts against %.1f\n", item.name, result.status, result.error,
                  expected);
      check.that(std::string(item.name) + ": locked and the monitor done", result.locked && (result.status & 0x11) == 0x11);
      check.that(std::string(item.name) + (item.flagged ? ": flagged" : ": not flagged"),
                 ((result.status & 0x20) != 0) == item.flagged);
      check.near(std::string(item.name) + ": count error", result.error, expected, 1.5);
    }
  });
}
