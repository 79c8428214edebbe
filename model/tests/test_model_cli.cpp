// slarix-model command-line tests
#include <fstream>
#include <sstream>
#include <string>

#include "model_support.hpp"
#include "tool_run.hpp"

using namespace slarix;

int main(int argc, char** argv) {
  return test::run_tool_suite("model_cli", "SLARIX_MODEL CASES", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    const std::string cases = argv[2];
    const std::string params = cases + "/synthetic.params";
    const std::string noise = cases + "/synthetic.noise";

    // Lock at one ratio and at all of them
    test::ToolRun lock = tool.run("lock --params " + params + " --ratio 16");
    check.that("lock exits 0 with clean output", lock.status == 0 && lock.clean);
    check.that("lock prints lock_time_us and band", lock.figures.count("lock_time_us") && lock.figures.count("band"));
    test::ToolRun all = tool.run("lock --params " + params + " --all-ratios");
    check.that("all ratios exit 0", all.status == 0 && all.clean);
    double worst = 0.0;
    for (int ratio = 10; ratio <= 16; ++ratio) {
      const std::string key = "lock_time_us_n" + std::to_string(ratio);
      check.that("prints " + key, all.figures.count(key) == 1);
      if (all.figures.count(key)) worst = std::max(worst, all.figures[key]);
    }
    check.near("lock_time_us is the worst ratio", all.figures["lock_time_us"], worst, 1e-9);
    test::ToolRun short_limit = tool.run("lock --params " + params + " --limit-us 5");
    check.that("lock beyond the limit fails", short_limit.status == 1 && short_limit.err.find("did not lock") != std::string::npos);

    // Loop gain at the lock point
    test::ToolRun loop = tool.run("loop --params " + params + " --ratio 16");
    check.that("loop exits 0", loop.status == 0 && loop.clean);
    for (const char* key : {"crossover_mhz", "phase_margin_deg", "kvco_mhz_per_v", "icp_ua", "band", "vctrl_v"}) {
      check.that(std::string("loop prints ") + key, loop.figures.count(key) == 1);
    }

    // The same point given by band and vctrl
    std::ostringstream point;
    point.precision(9);
    point << " --band " << loop.figures["band"] << " --vctrl " << loop.figures["vctrl_v"];
    test::ToolRun chosen = tool.run("loop --params " + params + " --ratio 16" + point.str());
    check.that("loop at a chosen band and vctrl exits 0", chosen.status == 0 && chosen.clean);
    check.near("same crossover at the chosen point", chosen.figures["crossover_mhz"], loop.figures["crossover_mhz"], 1e-3);
    check.near("output at the chosen point", chosen.figures["output_mhz"], 800.0, 0.01);

    // Step response, printed and written
    test::ToolRun step = tool.run("step --params " + params + " --ratio 16 --step-ps 2000 --cycles 10 --out step.txt");
    check.that("step exits 0", step.status == 0 && step.clean);
    check.that("ten step offsets", step.figures.count("step_offset_ps_9") == 1 && step.figures.count("step_offset_ps_10") == 0);
    check.near("first offset near the step", step.figures["step_offset_ps_0"] - step.figures["settled_offset_ps"], 2000.0, 50.0);
    check.that("offset shrinks over ten cycles", std::abs(step.figures["step_offset_ps_9"]) < 0.5 * step.figures["step_offset_ps_0"]);
    std::ifstream written("step.txt");
    std::string line;
    int rows = 0;
    while (std::getline(written, line)) {
      if (!line.empty() && line[0] != '#') ++rows;
    }
    check.that("step file holds ten rows", rows == 10);

    // Jitter by source
    test::ToolRun jitter = tool.run("jitter --params " + params + " --noise " + noise + " --ratio 16");
    check.that("jitter exits 0", jitter.status == 0 && jitter.clean);
    check.that("jitter_ps and jitter_ring_ps", jitter.figures.count("jitter_ps") && jitter.figures.count("jitter_ring_ps"));

    // Wrong use and broken files
    const std::string good = test::read_file(params);
    test::write_text("garbled.params", good + "filter_r_ohm 12e3\n");
    test::write_text("missing.params", test::with_line(good, "filter_c2_f", ""));
    test::write_text("short.params", test::with_line(good, "pump_up_a", "pump_up_a = 70e-6 70e-6"));
    const struct {
      const char* what;
      std::string arguments;
      int status;
    } bad[] = {
        {"no command", "", 2},
        {"unknown command", "settle --params " + params, 2},
        {"no --params", "lock --ratio 16", 2},
        {"ratio out of range", "loop --params " + params + " --ratio 17", 2},
        {"ratio not a number", "loop --params " + params + " --ratio x", 2},
        {"step without --step-ps", "step --params " + params, 2},
        {"jitter without --noise", "jitter --params " + params, 2},
        {"unknown option", "loop --params " + params + " --fast", 2},
        {"vctrl without band", "loop --params " + params + " --vctrl 0.8", 2},
        {"band out of range", "loop --params " + params + " --band 32 --vctrl 0.8", 2},
        {"missing file", "loop --params no_such.params", 1},
        {"garbled parameter file", "loop --params garbled.params", 1},
        {"missing key", "lock --params missing.params", 1},
        {"wrong list length", "loop --params short.params", 1},
        {"noise file as parameters", "loop --params " + noise, 1},
    };
    for (const auto& item : bad) {
      const test::ToolRun result = tool.run(item.arguments);
      check.that(std::string(item.what) + " exits " + std::to_string(item.status) + " with a message",
                 result.status == item.status && !result.err.empty() && result.figures.empty());
    }
  });
}
