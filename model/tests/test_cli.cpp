// Command-line tool tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "tool_run.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double reference_period = 20e-9;
constexpr double output_period = reference_period / 16;
constexpr double beta = 0.0632;

// Phase 0 at 800 MHz with beta sin(2 pi 50 MHz t) on its rising edges
std::vector<double> phase_edges(std::size_t count) {
  std::vector<double> edges;
  for (std::size_t i = 0; i < count; ++i) {
    const double ideal = 0.4e-9 + output_period * static_cast<double>(i);
    double t = ideal;
    for (int pass = 0; pass < 8; ++pass) {
      t = ideal - output_period * beta * std::sin(2 * pi * 50e6 * t + 0.5) / (2 * pi);
    }
    edges.push_back(t);
  }
  return edges;
}

// Write a loop record whose divided clock is delays[k] late in reference cycle k
void write_loop(const std::string& path, const std::vector<double>& delays, measure::Layout layout) {
  const std::size_t cycles = delays.size();
  const std::vector<double> time = test::time_grid(cycles * reference_period, output_period / 100, 41);

  const std::vector<double> reference_rising = test::regular_edges(1e-9, reference_period, cycles);
  const std::vector<double> reference_falling = test::regular_edges(6e-9, reference_period, cycles);
  std::vector<double> divided_rising;
  std::vector<double> divided_falling;
  for (std::size_t k = 0; k < cycles; ++k) {
    divided_rising.push_back(reference_rising[k] + delays[k]);
    divided_falling.push_back(reference_rising[k] + 10e-9 + delays[k]);
  }
  const std::vector<double> phase_rising = phase_edges(16 * cycles);
  const std::vector<double> phase_falling = test::regular_edges(0.4e-9 + 0.5 * output_period, output_period, 16 * cycles);

  std::vector<test::Column> columns{
      {"v(ref)", test::clock_wave(time, reference_rising, reference_falling, 1.8, 100e-12)},
      {"v(div)", test::clock_wave(time, divided_rising, divided_falling, 1.8, 100e-12)},
      {"v(ph0)", test::clock_wave(time, phase_rising, phase_falling, 1.8, 60e-12)},
      {"v(vdd)", std::vector<double>(time.size(), 1.8)},
      {"i(vring)", {}},
      {"i(vpump)", std::vector<double>(time.size(), -0.5e-3)},
      {"i(vsense)", std::vector<double>(time.size(), 1e-3)}};
  for (double t : time) columns[4].values.push_back(t < 100e-9 ? -10e-3 : -2e-3);
  test::write_wrdata(path, time, columns, layout, true);
}

// Write a record whose phase 0 carries beta of modulation up to 121 ns and four times as much
// after it, with the output 0.03 % fast
void write_spur_change(const std::string& path) {
  const std::size_t cycles = 12;
  const double period = output_period / 1.0003;
  const std::vector<double> time = test::time_grid(cycles * reference_period + 2e-9, output_period / 100, 44);
  const std::vector<double> reference_rising = test::regular_edges(1e-9, reference_period, cycles);
  const std::vector<double> reference_falling = test::regular_edges(11e-9, reference_period, cycles);
  std::vector<double> phase_rising;
  std::vector<double> phase_falling;
  for (std::size_t i = 0; i < 16 * cycles + 8; ++i) {
    const double ideal = 0.4e-9 + period * static_cast<double>(i);
    const double depth = ideal < 121e-9 ? beta : 4 * beta;
    double t = ideal;
    for (int pass = 0; pass < 8; ++pass) t = ideal - period * depth * std::sin(2 * pi * 50e6 * t + 0.5) / (2 * pi);
    phase_rising.push_back(t);
    phase_falling.push_back(ideal + 0.5 * period);
  }
  std::vector<test::Column> columns{
      {"v(ref)", test::clock_wave(time, reference_rising, reference_falling, 1.8, 100e-12)},
      {"v(ph0)", test::clock_wave(time, phase_rising, phase_falling, 1.8, 60e-12)}};
  test::write_wrdata(path, time, columns, measure::Layout::SingleScale, true);
}

// Write the phase's changes as ngspice's eprint lists a digital node, the crossings of v(ph0)
// with its 60 ps edges less the 30 ps to half swing
void write_phase_events(const std::string& path, std::size_t cycles) {
  const std::vector<double> rising = phase_edges(16 * cycles);
  const std::vector<double> falling = test::regular_edges(0.4e-9 + 0.5 * output_period, output_period, 16 * cycles);
  std::string text = "\n**** Results Data ****\n\nTime or Step\nxtop.vco\n\n\n0.000000000000e+00    0s\n";
  for (std::size_t i = 0; i < rising.size(); ++i) {
    char line[96];
    std::snprintf(line, sizeof line, "%.12e    1s\n%.12e    0s\n", rising[i] - 30e-12, falling[i] - 30e-12);
    text += line;
  }
  test::write_text(path, text + "\n\n\n**** Messages ****\n");
}

// Write a phase-step record. The reference comes 2 ns early from its edge 5
// (113 ns) on, the divided clock's offset decays as first * 0.7^(k - 5),
// the ring carries 16 edges in every divided period and the control ramps
// by ramp V/s from 100 ns. The supply ripples at 50 MHz from 30 ns to
// 150 ns and draws a steady 10 mA outside that span.
void write_step(const std::string& path, double first, double ramp) {
  const std::size_t cycles = 16;
  const double record_end = 320e-9;
  const std::vector<double> time = test::time_grid(record_end, output_period / 100, 43);

  std::vector<double> reference_rising = test::regular_edges(15e-9, reference_period, cycles);
  std::vector<double> divided_rising = reference_rising;
  for (std::size_t k = 5; k < cycles; ++k) {
    reference_rising[k] -= 2e-9;
    divided_rising[k] = reference_rising[k] + first * std::pow(0.7, static_cast<double>(k - 5));
  }
  std::vector<double> reference_falling;
  std::vector<double> divided_falling;
  for (std::size_t k = 0; k < cycles; ++k) {
    reference_falling.push_back(reference_rising[k] + 10e-9);
    divided_falling.push_back(divided_rising[k] + 10e-9);
  }

  // Place 16 ring edges in every divided period, the first 100 ps ahead of the divided edge
  std::vector<double> period_starts{divided_rising.front() - reference_period};
  period_starts.insert(period_starts.end(), divided_rising.begin(), divided_rising.end());
  period_starts.push_back(divided_rising.back() + reference_period);
  std::vector<double> ring_rising;
  std::vector<double> ring_falling;
  for (std::size_t k = 0; k + 1 < period_starts.size(); ++k) {
    const double length = period_starts[k + 1] - period_starts[k];
    for (int j = 0; j < 16; ++j) {
      const double edge = period_starts[k] - 100e-12 + length * j / 16.0;
      if (edge < 1e-9 || edge > record_end - 1e-9) continue;
      ring_rising.push_back(edge);
      ring_falling.push_back(edge + length / 32.0);
    }
  }

  std::vector<test::Column> columns{
      {"v(ref)", test::clock_wave(time, reference_rising, reference_falling, 1.8, 100e-12)},
      {"v(div)", test::clock_wave(time, divided_rising, divided_falling, 1.8, 100e-12)},
      {"v(ph0)", test::clock_wave(time, ring_rising, ring_falling, 1.8, 60e-12)},
      {"v(vctrl)", {}},
      {"v(vdd)", {}},
      {"i(vring)", {}}};
  for (double t : time) {
    const double ripple = std::sin(2 * pi * 50e6 * t);
    columns[3].values.push_back(0.9 + (t > 100e-9 ? ramp * (t - 100e-9) : 0.0));
    columns[4].values.push_back(1.8 + 0.1 * ripple);
    columns[5].values.push_back(t < 30e-9 || t > 150e-9 ? -10e-3 : -(2e-3 + 1e-3 * ripple));
  }
  test::write_wrdata(path, time, columns, measure::Layout::SingleScale, true);
}

}  // namespace

int main(int argc, char** argv) {
  return test::run_tool_suite("cli", "SLARIX_MEASURE CASES", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    const std::string cases = argv[2];

    // Write the loop records
    std::printf("cli: writing synthetic loop records\n");
    write_loop("loop_late.txt", std::vector<double>(26, 37e-12), measure::Layout::Pairs);
    write_loop("loop_early.txt", std::vector<double>(26, -37e-12), measure::Layout::SingleScale);
    std::vector<double> decay;
    for (std::size_t k = 0; k < 26; ++k) decay.push_back(300e-12 * std::exp(-static_cast<double>(k) / 8));
    write_loop("loop_settling.txt", decay, measure::Layout::Pairs);

    // Measure every figure of a late divided clock
    const std::string all =
        " --vdd 1.8 --ref 'v(ref)' --div 'v(div)' --clock 'v(ph0)'"
        " --supply ring:'v(vdd)':'i(vring)' --supply pump:'v(vdd)':'i(vpump)'"
        " --sense bias:'v(vdd)':'i(vsense)'";
    {
      const test::ToolRun result = tool.run(all + " loop_late.txt");
      check.that("late div, exit status 0", result.status == 0);
      check.that("late div, stdout holds only name = number lines", result.clean);
      check.near("late div, mean_offset_ps", result.figure("mean_offset_ps"), 37.0, 0.5);
      check.near("late div, static_phase_error_ps", result.figure("static_phase_error_ps"), 37.0, 0.5);
      check.near("late div, lock_error_ps", result.figure("lock_error_ps"), 37.0, 1.0);
      check.near("spur_dbc", result.figure("spur_dbc"), 20 * std::log10(beta / 2), 0.5);
      check.near("spur_ratio", result.figure("spur_ratio"), 16.0, 0.0);
      check.near("power_ring_mw", result.figure("power_ring_mw"), 3.6, 1e-6);
      check.near("power_pump_mw", result.figure("power_pump_mw"), 0.9, 1e-6);
      check.near("power_bias_mw", result.figure("power_bias_mw"), 1.8, 1e-6);
      check.near("power_mw", result.figure("power_mw"), 6.3, 1e-6);
    }

    // Read the same clock from its digital node's events
    write_phase_events("phase_events.txt", 26);
    {
      const test::ToolRun result = tool.run(" --vdd 1.8 --ref 'v(ref)' --div 'v(div)' --clock-events phase_events.txt loop_late.txt");
      check.that("clock events, exit status 0", result.status == 0);
      check.that("clock events, stdout holds only name = number lines", result.clean);
      check.near("clock events, mean_offset_ps", result.figure("mean_offset_ps"), 37.0, 0.5);
      check.near("clock events, spur_dbc", result.figure("spur_dbc"), 20 * std::log10(beta / 2), 0.5);
      check.near("clock events, spur_ratio", result.figure("spur_ratio"), 16.0, 0.0);
    }
    tool.expect_failure(check, "clock and clock events",
                   "--vdd 1.8 --ref 'v(ref)' --clock 'v(ph0)' --clock-events phase_events.txt loop_late.txt", 2,
                   "not both");
    tool.expect_failure(check, "missing clock events",
                   "--vdd 1.8 --ref 'v(ref)' --clock-events no_such_events.txt loop_late.txt", 1, "cannot read");

    // Measure an early divided clock in the single-scale layout
    {
      const test::ToolRun result = tool.run(all + " --singlescale loop_early.txt");
      check.that("early div, exit status 0", result.status == 0);
      check.near("early div, mean_offset_ps", result.figure("mean_offset_ps"), -37.0, 0.5);
      check.near("early div, static_phase_error_ps", result.figure("static_phase_error_ps"), 37.0, 0.5);
      check.near("early div, lock_error_ps", result.figure("lock_error_ps"), 37.0, 1.0);
    }

    // Judge settling over two windows of 10 cycles
    const std::string settle = " --vdd 1.8 --cycles 20 --settle-cycles 10 --ref 'v(ref)' --div 'v(div)'";
    {
      const test::ToolRun result = tool.run(settle + " loop_late.txt");
      check.that("settled, exit status 0", result.status == 0);
      check.that("settled, stdout holds only name = number lines", result.clean);
      check.near("settled, settle_drift_ps", result.figure("settle_drift_ps"), 0.0, 0.5);
      check.near("settled, mean_offset_ps", result.figure("mean_offset_ps"), 37.0, 0.5);
    }
    tool.expect_failure(check, "settling", settle + " loop_settling.txt", 1, "not settled: mean offset");

    // Widen the tolerance past the settling record's drift
    {
      // Usable edges are cycles 1 to 25, so the windows are cycles 6 to 15 and 16 to 25
      double drift = 0.0;
      for (std::size_t k = 6; k < 16; ++k) drift -= decay[k] * 1e12 / 10;
      for (std::size_t k = 16; k < 26; ++k) drift += decay[k] * 1e12 / 10;
      const test::ToolRun result = tool.run(settle + " --settle-tolerance-ps 100 loop_settling.txt");
      check.that("settling within 100 ps, exit status 0", result.status == 0);
      check.near("settling within 100 ps, settle_drift_ps", result.figure("settle_drift_ps"), drift, 0.5);
    }
    tool.expect_failure(check, "settling windows longer than the record",
                        " --vdd 1.8 --settle-cycles 13 --ref 'v(ref)' --div 'v(div)' loop_late.txt", 1, "too few");

    // Judge a phase-step segment
    std::printf("cli: writing synthetic phase-step records\n");
    const double slope = 0.2e-3 / 1e-9;
    write_step("step_late.txt", 2000e-12, slope);
    write_step("step_wrong_sign.txt", 2000e-12, -slope);
    const std::string segment =
        " --vdd 1.8 --cycles 10 --ref 'v(ref)' --div 'v(div)' --clock 'v(ph0)'"
        " --control 'v(vctrl)' --segment-from 100e-9";
    {
      const test::ToolRun result =
          tool.run(segment + " --expect-ratio 16 --supply ring:'v(vdd)':'i(vring)' --power-window 40e-9:140e-9 step_late.txt");
      check.that("segment, exit status 0", result.status == 0);
      check.that("segment, stdout holds only name = number lines", result.clean);
      check.near("segment, segment_cycles", result.figure("segment_cycles"), 10.0, 0.0);
      check.near("segment, segment_first_offset_ps", result.figure("segment_first_offset_ps"), 2000.0, 1.0);
      check.near("segment, segment_last_offset_ps", result.figure("segment_last_offset_ps"),
                 2000.0 * std::pow(0.7, 9), 1.0);
      check.near("segment, segment_ratio_min", result.figure("segment_ratio_min"), 16.0, 0.0);
      check.near("segment, segment_ratio_max", result.figure("segment_ratio_max"), 16.0, 0.0);
      // Edges 5 and 14 lie 180 ns apart on the 0.2 mV/ns ramp
      check.near("segment, segment_control_change_mv", result.figure("segment_control_change_mv"), 36.0, 0.01);
      check.near("segment, power_ring_mw", result.figure("power_ring_mw"), 3.65, 1e-3);
      check.that("segment, no spur figure", result.figures.count("spur_dbc") == 0);
      check.that("segment, figures follow the offsets and power",
                 result.out.find("lock_error_ps") < result.out.find("power_mw") &&
                     result.out.find("power_mw") < result.out.find("segment_cycles"));
    }
    tool.expect_failure(check, "segment with the control falling", segment + " step_wrong_sign.txt", 1, "the wrong sign");

    // Compare the segment with a model response and keep the transistor response
    {
      std::string text = "# model response\n";
      for (int k = 0; k < 12; ++k) {
        const double offset = 2000e-12 * std::pow(0.7, k) + (k == 2 ? 150e-12 : 0.0);
        char line[64];
        std::snprintf(line, sizeof line, "%d %.9e\n", k, offset);
        text += line;
      }
      test::write_text("model_response.txt", text);
      const test::ToolRun result = tool.run(segment + " --response-out segment_response.txt --model-response model_response.txt"
                                                       " --step-ps 2000 step_late.txt");
      check.that("segment against the model, exit status 0", result.status == 0);
      check.near("segment against the model, model_error_pct", result.figure("model_error_pct"), 7.5, 1e-3);
      check.near("segment against the model, model_error_cycle", result.figure("model_error_cycle"), 2.0, 0.0);
      const std::string kept = test::read_text("segment_response.txt");
      check.that("segment response holds 10 cycles", kept.find("\n9 ") != std::string::npos &&
                                                            kept.find("\n10 ") == std::string::npos);
      test::write_text("model_short.txt", "0 2e-9\n1 1.4e-9\n2 1e-9\n");
      tool.expect_failure(check, "model response shorter than the segment",
                          segment + " --model-response model_short.txt --step-ps 2000 step_late.txt", 1, "3 cycles");
      tool.expect_failure(check, "model response without its step", segment + " --model-response model_response.txt step_late.txt",
                          2, "go together");
    }

    // Read the spur over a window of a few cycles, before and after the modulation grows
    write_spur_change("spur_change.txt");
    const std::string spur = " --vdd 1.8 --ref 'v(ref)' --clock 'v(ph0)' spur_change.txt";
    {
      // Reference edges at 21, 41, 61 and 81 ns, so three cycles
      const test::ToolRun early = tool.run(" --spur-window 20e-9:90e-9" + spur);
      check.that("early spur window, exit status 0", early.status == 0);
      check.that("early spur window, stdout holds only name = number lines", early.clean);
      check.near("early spur window, spur_dbc", early.figure("spur_dbc"), 20 * std::log10(beta / 2), 0.1);
      check.near("early spur window, spur_cycles", early.figure("spur_cycles"), 3.0, 0.0);
      // Reference edges at 141 to 221 ns, so four cycles
      const test::ToolRun late = tool.run(" --spur-window 140e-9:230e-9" + spur);
      check.that("late spur window, exit status 0", late.status == 0);
      check.near("late spur window, spur_dbc", late.figure("spur_dbc"), 20 * std::log10(4 * beta / 2), 0.1);
      check.near("late spur window, spur_cycles", late.figure("spur_cycles"), 4.0, 0.0);
    }
    tool.expect_failure(check, "spur window of one cycle", " --spur-window 20e-9:50e-9" + spur, 1, "at least 3 needed");
    tool.expect_failure(check, "spur window garbled", " --spur-window 20e-9" + spur, 2, "needs T0:T1");
    tool.expect_failure(check, "spur window backwards", " --spur-window 90e-9:20e-9" + spur, 2, "needs T0 before T1");
    tool.expect_failure(check, "spur window and spur cycles", " --spur-window 20e-9:90e-9 --spur-cycles 3" + spur, 2,
                        "not both");
    tool.expect_failure(check, "spur window without a clock",
                        "--vdd 1.8 --ref 'v(ref)' --div 'v(ref)' --spur-window 20e-9:90e-9 spur_change.txt", 2,
                        "--spur-window needs --clock");
    {
      const test::ToolRun result = tool.run(segment + " --spur-window 20e-9:100e-9 step_late.txt");
      check.that("segment with a spur window, exit status 0", result.status == 0);
      // Reference edges at 35 to 95 ns, ahead of the step
      check.that("segment with a spur window, clean clock reads below -80 dBc", result.figure("spur_dbc") < -80.0);
      check.near("segment with a spur window, spur_cycles", result.figure("spur_cycles"), 3.0, 0.0);
    }

    // Integrate power over a window apart from the last reference cycles
    {
      const std::string power = " --vdd 1.8 --cycles 5 --ref 'v(ref)' --supply ring:'v(vdd)':'i(vring)' --singlescale";
      const test::ToolRun window = tool.run(power + " --power-window 40e-9:140e-9 step_late.txt");
      check.that("power window, exit status 0", window.status == 0);
      check.near("power window, mean of V*I, not mean V times mean I, mW", window.figure("power_ring_mw"), 3.65, 1e-3);
      const test::ToolRun last = tool.run(power + " step_late.txt");
      check.that("last 5 cycles, exit status 0", last.status == 0);
      check.near("last 5 cycles, steady 10 mA, mW", last.figure("power_ring_mw"), 18.0, 1e-3);
      tool.expect_failure(check, "power window past the record", power + " --power-window 40e-9:1e-6 step_late.txt", 1,
                          "outside the record");
    }

    // Read the committed ngspice files
    for (const std::string name : {"ref_div_pairs", "ref_div_single"}) {
      const test::ToolRun result = tool.run("--vdd 1.8 --cycles 4 --ref 'v(ref)' --div 'v(div)' --supply load:'v(vdd)':'i(vsupply)' '" +
                                             cases + "/" + name + ".txt'");
      check.that(name + ", exit status 0", result.status == 0);
      check.near(name + ", mean_offset_ps", result.figure("mean_offset_ps"), 37.0, 0.01);
      check.near(name + ", lock_error_ps", result.figure("lock_error_ps"), 37.0, 0.01);
      check.near(name + ", power_mw", result.figure("power_mw"), 3.6, 1e-6);
    }
    {
      const test::ToolRun result = tool.run("--vdd 1.8 --cycles 4 --ref 1 --div 2 '" + cases + "/ref_div_plain.txt'");
      check.that("ref_div_plain by vector number, exit status 0", result.status == 0);
      check.near("ref_div_plain, mean_offset_ps", result.figure("mean_offset_ps"), 37.0, 0.01);
    }

    // Fail on bad input
    tool.expect_failure(check, "missing file", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' no_such_file.txt", 1,
                        "cannot open");
    tool.expect_failure(check, "missing vector", "--vdd 1.8 --ref 'v(ref)' --div 'v(nothing)' loop_late.txt", 1,
                        "no vector 'v(nothing)'");
    tool.expect_failure(check, "window longer than the record",
                        "--vdd 1.8 --cycles 40 --ref 'v(ref)' --div 'v(div)' loop_late.txt", 1, "too few");
    tool.expect_failure(check, "spur window longer than the record",
                        "--vdd 1.8 --spur-cycles 40 --ref 'v(ref)' --clock 'v(ph0)' loop_late.txt", 1, "too few");

    const std::string good = test::read_text("loop_late.txt");
    std::string garbled = good;
    garbled.replace(good.find('\n', good.size() / 2) + 2, 3, "x.y");
    test::write_text("garbled.txt", garbled);
    tool.expect_failure(check, "garbled row", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' garbled.txt", 1,
                        "is not a number");

    test::write_text("truncated.txt", good.substr(0, good.size() / 2 + 37));
    tool.expect_failure(check, "truncated file", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' truncated.txt", 1,
                        "truncated");

    test::write_text("backward.txt", " time v(ref)\n 0.0 0.0\n 2e-9 1.8\n 1e-9 0.0\n");
    tool.expect_failure(check, "time going back", "--vdd 1.8 --ref 'v(ref)' --div 'v(ref)' backward.txt", 1,
                        "does not increase");

    test::write_text("nan.txt", " time v(ref)\n 0.0 0.0\n 1e-9 nan\n 2e-9 0.0\n");
    tool.expect_failure(check, "NaN value", "--vdd 1.8 --ref 'v(ref)' --div 'v(ref)' nan.txt", 1, "not finite");

    tool.expect_failure(check, "reversed supply current", "--vdd 1.8 --ref 'v(ref)' --supply bias:'v(vdd)':'i(vsense)' loop_late.txt",
                        1, "delivers no power");

    // Fail on bad usage
    tool.expect_failure(check, "no --vdd", "--ref 'v(ref)' --div 'v(div)' loop_late.txt", 2, "--vdd is required");
    tool.expect_failure(check, "nothing to measure", "--vdd 1.8 --ref 'v(ref)' loop_late.txt", 2, "nothing to measure");
    tool.expect_failure(check, "unknown option", "--vdd 1.8 --ref 'v(ref)' --dvi 'v(div)' loop_late.txt", 2,
                        "unknown option");
    tool.expect_failure(check, "bad supply", "--vdd 1.8 --ref 'v(ref)' --supply ring loop_late.txt", 2, "NAME:VVEC:IVEC");
    tool.expect_failure(check, "supply named twice",
                        "--vdd 1.8 --ref 'v(ref)' --supply a:'v(vdd)':'i(vring)' --supply a:'v(vdd)':'i(vpump)' loop_late.txt",
                        2, "given twice");
    const std::string offsets = "--vdd 1.8 --ref 'v(ref)' --div 'v(div)'";
    tool.expect_failure(check, "settle cycles not a number", offsets + " --settle-cycles ten loop_late.txt", 2,
                        "--settle-cycles needs a whole number");
    tool.expect_failure(check, "settle cycles of 0", offsets + " --settle-cycles 0 loop_late.txt", 2,
                        "--settle-cycles needs a whole number");
    tool.expect_failure(check, "settle cycles not whole", offsets + " --settle-cycles 2.5 loop_late.txt", 2,
                        "--settle-cycles needs a whole number");
    tool.expect_failure(check, "settle cycles without a value", offsets + " loop_late.txt --settle-cycles", 2,
                        "--settle-cycles needs a value");
    tool.expect_failure(check, "settle tolerance of 0", offsets + " --settle-cycles 10 --settle-tolerance-ps 0 loop_late.txt",
                        2, "greater than 0");
    tool.expect_failure(check, "settle tolerance not a number",
                        offsets + " --settle-cycles 10 --settle-tolerance-ps 10ps loop_late.txt", 2, "needs a number");
    tool.expect_failure(check, "settle tolerance without settle cycles",
                        offsets + " --settle-tolerance-ps 10 loop_late.txt", 2, "needs --settle-cycles");
    const std::string step = "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' --clock 'v(ph0)'";
    tool.expect_failure(check, "segment without control", step + " --segment-from 100e-9 step_late.txt", 2,
                        "--segment-from needs --div, --clock and --control");
    tool.expect_failure(check, "segment without clock",
                        "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' --control 'v(vctrl)' --segment-from 100e-9 step_late.txt", 2,
                        "--segment-from needs --div, --clock and --control");
    tool.expect_failure(check, "segment start garbled", step + " --control 'v(vctrl)' --segment-from 100ns step_late.txt", 2,
                        "--segment-from needs a number");
    tool.expect_failure(check, "control without segment", step + " --control 'v(vctrl)' step_late.txt", 2,
                        "--control needs --segment-from");
    tool.expect_failure(check, "expected ratio of 0",
                        step + " --control 'v(vctrl)' --segment-from 100e-9 --expect-ratio 0 step_late.txt", 2,
                        "--expect-ratio needs a whole number");
    tool.expect_failure(check, "step of 0 ps",
                        step + " --control 'v(vctrl)' --segment-from 100e-9 --min-step-ps 0 step_late.txt", 2,
                        "greater than 0");
    const std::string supply = "--vdd 1.8 --ref 'v(ref)' --supply ring:'v(vdd)':'i(vring)'";
    tool.expect_failure(check, "power window backwards", supply + " --power-window 140e-9:40e-9 step_late.txt", 2,
                        "needs T0 before T1");
    tool.expect_failure(check, "power window empty", supply + " --power-window 40e-9:40e-9 step_late.txt", 2,
                        "needs T0 before T1");
    tool.expect_failure(check, "power window garbled", supply + " --power-window 40e-9 step_late.txt", 2,
                        "needs T0:T1");
    tool.expect_failure(check, "power window without a supply",
                        "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' --power-window 40e-9:140e-9 step_late.txt", 2,
                        "--power-window needs --supply or --sense");
    tool.expect_failure(check, "settle cycles without div", "--vdd 1.8 --ref 'v(ref)' --clock 'v(ph0)' --settle-cycles 10 loop_late.txt",
                        2, "--settle-cycles needs --div");
    tool.expect_failure(check, "two files", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' loop_late.txt step_late.txt", 2,
                        "more than one waveform file given");
    tool.expect_failure(check, "unknown layout", "--vdd 1.8 --ref 'v(ref)' --div 'v(div)' --layout rows loop_late.txt", 2,
                        "--layout is pairs or single, not 'rows'");
    {
      const test::ToolRun help = tool.run("--help");
      check.that("--help, exit status 0", help.status == 0);
      check.that("--help, prints the usage text", help.out.find("usage: slarix-measure") == 0 && help.err.empty());
    }
  });
}
