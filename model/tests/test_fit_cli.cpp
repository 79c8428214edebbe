// Fit tool tests
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "check.hpp"
#include "tool_run.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

// A copy of a file with one number of a middle row replaced by a word
void garble(const std::string& from, const std::string& to) {
  std::string text = test::read_text(from);
  std::size_t line = 0;
  for (int k = 0; k < 20; ++k) line = text.find('\n', line) + 1;
  const std::size_t field = text.find_first_not_of(' ', text.find(' ', text.find_first_not_of(' ', line)));
  text.replace(field, text.find_first_of(" \n", field) - field, "1.2x-3");
  test::write_text(to, text);
}

// Ring nodes p0 and p4 whose frequency steps from first to second at switch_at
void write_staircase(const std::string& path, double first, double second, double switch_at, double stop) {
  const std::vector<double> time = test::time_grid(stop, 8e-12, 11);
  std::vector<double> plus, minus;
  for (double t : time) {
    const double phase = t < switch_at ? first * t : first * switch_at + second * (t - switch_at);
    plus.push_back(0.9 + 0.5 * std::sin(2.0 * pi * phase));
    minus.push_back(0.9 - 0.5 * std::sin(2.0 * pi * phase));
  }
  test::write_wrdata(path, time, {{"v(p0)", plus}, {"v(p4)", minus}}, measure::Layout::SingleScale, true, 12);
}

// Start-up record: bias_en at 10 ns and osc_en at 400 ns, each a 1 ns ramp about its time, the two bias currents settling with the
// given time constants after bias_en and the tail with 20 ns after osc_en
void write_startup(const std::string& path, double pump_tau, double v2i_tau) {
  std::vector<double> time;
  for (int k = 0; k <= 2000; ++k) time.push_back(k * 0.5e-9);
  auto settle = [](double t, double from, double tau, double final_value) {
    return t < from ? 0.0 : final_value * (1.0 - std::exp(-(t - from) / tau));
  };
  std::vector<double> bias_en, osc_en, pump, v2i, tail;
  for (double t : time) {
    bias_en.push_back(1.8 * std::clamp((t - 9.5e-9) / 1e-9, 0.0, 1.0));
    osc_en.push_back(1.8 * std::clamp((t - 399.5e-9) / 1e-9, 0.0, 1.0));
    pump.push_back(settle(t, 10e-9, pump_tau, 20e-6));
    v2i.push_back(settle(t, 10e-9, v2i_tau, 15e-6));
    tail.push_back(settle(t, 400e-9, 20e-9, -50e-6));
  }
  test::write_wrdata(path, time,
                     {{"v(bias_en)", bias_en},
                      {"v(osc_en)", osc_en},
                      {"i(vsense_pump)", pump},
                      {"i(vsense_v2i)", v2i},
                      {"i(vsense_tail)", tail}},
                     measure::Layout::SingleScale, true, 12);
}

// AC response as wrdata writes it, with frequency as the scale
void write_response(const std::string& path, double pole, bool flat) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  std::fprintf(file, "frequency tail_gain\n");
  for (int k = 0; k <= 100; ++k) {
    const double frequency = 1e5 * std::pow(10.0, k / 20.0);
    const double gain = flat ? 1.0 : 1.0 / std::abs(std::complex<double>(1.0, frequency / pole));
    std::fprintf(file, " %.12e  %.12e\n", frequency, 3e-5 * gain);
  }
  std::fclose(file);
}

// Divider record: an 800 MHz clock from 2 ns, the enable at 5.9 ns and the divided clock 400 ps
// after the 17th clock edge from the enable
void write_divider(const std::string& path, double delay) {
  const double period = 1.25e-9;
  const std::vector<double> time = test::time_grid(35e-9, 10e-12, 5);
  const std::vector<double> clock_rising = test::regular_edges(2e-9, period, 26);
  std::vector<double> clock_falling;
  for (double edge : clock_rising) clock_falling.push_back(edge + period / 2);
  const double divided = clock_rising[4 + 16] + delay;
  test::write_wrdata(path, time,
                     {{"v(clk)", test::clock_wave(time, clock_rising, clock_falling, 1.8, 60e-12)},
                      {"v(en)", test::clock_wave(time, {5.9e-9}, {}, 1.8, 100e-12)},
                      {"v(divclk_b)", test::clock_wave(time, {divided}, {divided + 10e-9}, 1.8, 80e-12)}},
                     measure::Layout::SingleScale, true, 12);
}

}  // namespace

int main(int argc, char** argv) {
  return test::run_tool_suite("fit_cli", "SLARIX_FIT CASES", argc, argv, [&](test::Checks& check, const test::Tool& tool) {
    const std::string cases = argv[2];

    // Parabola in MHz, its value at a level, and broken points
    {
      const test::ToolRun result = tool.run("parabola --point 1.0:873.5 --point 0.7:731.5 --point 0.85:800 --at 1.2");
      check.that("parabola, exit status 0", result.status == 0 && result.clean);
      check.near("parabola centre, V", result.figure("centre_v"), 0.85, 1e-12);
      check.near("parabola centre, MHz", result.figure("centre_mhz"), 800.0, 1e-9);
      check.near("parabola gain, MHz/V", result.figure("gain_mhz_per_v"), 473.3333333, 1e-6);
      check.near("parabola curvature, MHz/V2", result.figure("curvature_mhz_per_v2"), 111.1111111, 1e-6);
      check.near("parabola at 1.2 V, MHz", result.figure("fitted_mhz"), 800.0 + 473.3333333 * 0.35 + 111.1111111 * 0.1225, 1e-5);
      tool.expect_failure(check, "parabola of two points", "parabola --point 0.7:731.5 --point 0.85:800", 1,
                          "exactly three points");
      tool.expect_failure(check, "parabola of a falling curve", "parabola --point 0.7:900 --point 0.85:800 --point 1.0:700",
                          1, "do not rise");
      tool.expect_failure(check, "garbled point", "parabola --point 0.7:73x --point 0.85:800 --point 1.0:873", 2,
                          "--point needs a number");
      tool.expect_failure(check, "point without a value", "parabola --point 0.7 --point 0.85:800 --point 1.0:873", 2,
                          "--point needs V:VALUE");
      tool.expect_failure(check, "option of another command", "parabola --vdd 1.8 --point 0.7:731.5", 2,
                          "--vdd does not belong");
    }

    // Slope of the ring table
    {
      const test::ToolRun result = tool.run("slope --point 0.4:7e8 --point 0.8:7.8e8 --point 1.3:9.3e8 --at 0.85");
      check.that("slope, exit status 0", result.status == 0 && result.clean);
      check.near("slope, MHz/V", result.figure("slope_hz_per_v") / 1e6, 300.0, 1e-9);
      tool.expect_failure(check, "slope above the table", "slope --point 0.4:7e8 --point 0.8:7.8e8 --at 0.9", 1,
                          "lies above the table");
      tool.expect_failure(check, "slope without a level", "slope --point 0.4:7e8 --point 0.8:7.8e8", 2, "slope needs --at");
      tool.expect_failure(check, "slope with a garbled level", "slope --point 0.4:7e8 --point 0.8:7.8e8 --at 0.5V", 2,
                          "--at needs a number");
    }

    // Loop fit deck at vmid, from the case in the deck's form
    const std::string fit_case = cases + "/fit_vmid.dat";
    const std::string fit_options = "fit-divider --vdd 1.8 --clock 'v(xtop.tap0)' --divided 'v(xtop.divclk)' "
                                    "--enable 'v(xtop.div_en_d)' --from 30e-9 --periods 16 --ratio 16 ";
    {
      const test::ToolRun result = tool.run(fit_options + fit_case);
      check.that("fit divider, exit status 0", result.status == 0 && result.clean);
      check.near("fit ring, MHz", result.figure("ring_mhz"), 800.0, 1e-6);
      check.near("fit first delay, ps", result.figure("divider_first_delay_ps"), 430.0, 1e-3);
      check.near("fit delay, ps", result.figure("divider_delay_ps"), 410.0, 1e-3);
      check.near("fit first count", result.figure("divider_first_count"), 18.0, 0.0);
      check.near("fit ratio", result.figure("divider_ratio"), 15.984, 1e-6);
      tool.expect_failure(check, "fit at ratio 8", "fit-divider --vdd 1.8 --clock 'v(xtop.tap0)' --divided "
                          "'v(xtop.divclk)' --enable 'v(xtop.div_en_d)' --from 30e-9 --periods 16 --ratio 8 " + fit_case,
                          1, "ring periods between its first two edges, not 8");
      tool.expect_failure(check, "fit with no enable column", "fit-divider --vdd 1.8 --clock 'v(xtop.tap0)' --divided "
                          "'v(xtop.divclk)' --enable 'v(div_en)' --from 30e-9 --periods 16 --ratio 16 " + fit_case,
                          1, "no vector 'v(div_en)'");
      tool.expect_failure(check, "fit from too late", "fit-divider --vdd 1.8 --clock 'v(xtop.tap0)' --divided "
                          "'v(xtop.divclk)' --enable 'v(xtop.div_en_d)' --from 70e-9 --periods 16 --ratio 16 " + fit_case,
                          1, "clock edges after");
      tool.expect_failure(check, "fit of a missing file", fit_options + "missing.dat", 1, "cannot open");
      garble(fit_case, "fit_garbled.dat");
      tool.expect_failure(check, "fit of a garbled file", fit_options + "fit_garbled.dat", 1, "is not a number");
      tool.expect_failure(check, "fit without --periods", "fit-divider --vdd 1.8 --clock 'v(xtop.tap0)' --divided "
                          "'v(xtop.divclk)' --enable 'v(xtop.div_en_d)' --from 30e-9 --ratio 16 " + fit_case,
                          2, "fit-divider needs --periods");
    }

    // Reference buffer over the settling run's last edges, from the case in the run's form
    const std::string settle_case = cases + "/settle.dat";
    {
      const test::ToolRun result =
          tool.run("buffer-delay --vdd 1.8 --source 'v(ref_source)' --buffered 'v(refclk)' --edges 20 " + settle_case);
      check.that("buffer delay, exit status 0", result.status == 0 && result.clean);
      check.near("buffer delay over 20 edges, ps", result.figure("buffer_delay_s") * 1e12, 139.5, 1e-3);
      const test::ToolRun swapped =
          tool.run("buffer-delay --vdd 1.8 --source 'v(refclk)' --buffered 'v(ref_source)' --edges 20 " + settle_case);
      check.near("buffer delay with the columns swapped, ps", swapped.figure("buffer_delay_s") * 1e12, 19860.5, 1e-3);
      tool.expect_failure(check, "buffer delay over 31 edges",
                          "buffer-delay --vdd 1.8 --source 'v(ref_source)' --buffered 'v(refclk)' --edges 31 " +
                              settle_case, 1, "only 30 buffered edges");
      tool.expect_failure(check, "buffer delay with no column",
                          "buffer-delay --vdd 1.8 --source 'v(ref_in)' --buffered 'v(refclk)' --edges 20 " + settle_case,
                          1, "no vector 'v(ref_in)'");
      tool.expect_failure(check, "buffer delay of a missing file",
                          "buffer-delay --vdd 1.8 --source 'v(ref_source)' --buffered 'v(refclk)' --edges 20 missing.dat",
                          1, "cannot open");
      garble(settle_case, "settle_garbled.dat");
      tool.expect_failure(check, "buffer delay of a garbled file",
                          "buffer-delay --vdd 1.8 --source 'v(ref_source)' --buffered 'v(refclk)' --edges 20 settle_garbled.dat",
                          1, "is not a number");
      tool.expect_failure(check, "buffer delay over 0 edges",
                          "buffer-delay --vdd 1.8 --source 'v(ref_source)' --buffered 'v(refclk)' --edges 0 " +
                              settle_case, 2, "--edges needs a whole number");
    }

    // Ring staircase in both orders, a short segment and a missing file
    const std::string segment_options =
        "segments --plus 'v(p0)' --minus 'v(p4)' --starts 0,20e-9 --skip 1 --start-skip 5 --switch-delay 0.2e-9 "
        "--periods 2 ";
    for (const bool rising : {true, false}) {
      const double first = rising ? 500e6 : 800e6;
      const double second = rising ? 800e6 : 500e6;
      const std::string path = rising ? "rising.dat" : "falling.dat";
      write_staircase(path, first, second, 20e-9, 32e-9);
      const test::ToolRun result = tool.run(segment_options + "--stop 32e-9 " + path);
      const std::string label = rising ? " (rising)" : " (falling)";
      check.that("segments, exit status 0" + label, result.status == 0 && result.clean);
      check.near("segment count" + label, result.figure("segment_count"), 2.0, 0.0);
      check.near("first segment, MHz" + label, result.figure("segment0_hz") / 1e6, first / 1e6, 0.05);
      check.near("second segment, MHz" + label, result.figure("segment1_hz") / 1e6, second / 1e6, 0.05);
    }
    write_staircase("short.dat", 500e6, 800e6, 20e-9, 23e-9);
    tool.expect_failure(check, "short segment", segment_options + "--stop 23e-9 short.dat", 1, "ring edges in the segment");
    tool.expect_failure(check, "segments with no minus column", "segments --plus 'v(p0)' --minus 'v(p5)' --starts 0,20e-9 "
                        "--skip 1 --start-skip 5 --switch-delay 0.2e-9 --periods 2 --stop 32e-9 rising.dat",
                        1, "no vector 'v(p5)'");
    tool.expect_failure(check, "segments of a missing file", segment_options + "--stop 32e-9 missing.dat", 1, "cannot open");
    tool.expect_failure(check, "garbled segment start", "segments --plus 'v(p0)' --minus 'v(p4)' --starts 0,2x0e-9 "
                        "--skip 1 --start-skip 5 --switch-delay 0.2e-9 --periods 2 --stop 32e-9 rising.dat",
                        2, "--starts needs a number");

    // Start-up with either bias current the slower one
    const std::string startup_options =
        "startup --vdd 1.8 --bias-enable 'v(bias_en)' --osc-enable 'v(osc_en)' --bias-current 'i(vsense_pump)' "
        "--bias-current 'i(vsense_v2i)' --tail-current 'i(vsense_tail)' --tolerance 0.01 --window 200e-9 ";
    for (const bool pump_slower : {true, false}) {
      write_startup("startup.dat", pump_slower ? 12e-9 : 5e-9, pump_slower ? 5e-9 : 12e-9);
      const test::ToolRun result = tool.run(startup_options + "startup.dat");
      const std::string label = pump_slower ? " (pump slower)" : " (converter slower)";
      check.that("startup, exit status 0" + label, result.status == 0 && result.clean);
      check.near("bias start, ns" + label, result.figure("bias_start_s") * 1e9, 12.0 * std::log(100.0), 0.6);
      check.near("tail start, ns" + label, result.figure("tail_start_s") * 1e9, 20.0 * std::log(100.0), 0.6);
      check.near("tail current, uA" + label, result.figure("tail_current_a") * 1e6, 50.0, 1e-6);
    }
    tool.expect_failure(check, "startup with no tail column",
                        "startup --vdd 1.8 --bias-enable 'v(bias_en)' --osc-enable 'v(osc_en)' --bias-current "
                        "'i(vsense_pump)' --tail-current 'i(vtail)' --tolerance 0.01 --window 200e-9 startup.dat",
                        1, "no vector 'i(vtail)'");
    tool.expect_failure(check, "startup unsettled at a tolerance of 1e-12",
                        "startup --vdd 1.8 --bias-enable 'v(bias_en)' --osc-enable 'v(osc_en)' --bias-current "
                        "'i(vsense_pump)' --tail-current 'i(vsense_tail)' --tolerance 1e-12 --window 200e-9 startup.dat",
                        1, "still more than");
    tool.expect_failure(check, "startup of a missing file", startup_options + "missing.dat", 1, "cannot open");
    garble("startup.dat", "startup_garbled.dat");
    tool.expect_failure(check, "startup of a garbled file", startup_options + "startup_garbled.dat", 1, "is not a number");

    // Filter from a known network
    {
      const double r = 12e3, c1 = 30e-12, c2 = 0.8e-12, frequency = 1e6;
      const std::complex<double> s(0.0, 2.0 * pi * frequency);
      const std::complex<double> y = s * c2 + 1.0 / (r + 1.0 / (s * c1));
      const std::complex<double> h = 1.0 / (1.0 + s * r * c1);
      const std::string admittance = number(y.real()) + "," + number(y.imag());
      const std::string zero_ratio = number(h.real()) + "," + number(h.imag());
      const test::ToolRun result = tool.run("filter --frequency 1e6 --admittance " + admittance + " --zero-ratio " + zero_ratio);
      check.that("filter, exit status 0", result.status == 0 && result.clean);
      check.near("filter R, kOhm", result.figure("filter_r_ohm") / 1e3, 12.0, 1e-9);
      check.near("filter C1, pF", result.figure("filter_c1_f") * 1e12, 30.0, 1e-9);
      check.near("filter C2, pF", result.figure("filter_c2_f") * 1e12, 0.8, 1e-9);
      const std::string turned = number(-y.real()) + "," + number(-y.imag());
      tool.expect_failure(check, "filter with the admittance turned",
                          "filter --frequency 1e6 --admittance " + turned + " --zero-ratio " + zero_ratio, 1, "the filter gave");
      tool.expect_failure(check, "filter with one part", "filter --frequency 1e6 --admittance 1e-5 --zero-ratio " + zero_ratio,
                          2, "--admittance needs RE,IM");
      tool.expect_failure(check, "filter with a garbled part", "filter --frequency 1e6 --admittance 1e-5,abc --zero-ratio " +
                          zero_ratio, 2, "--admittance needs a number");
      tool.expect_failure(check, "filter with a file", "filter --frequency 1e6 --admittance " + admittance +
                          " --zero-ratio " + zero_ratio + " extra.dat", 2, "filter takes no file");
    }

    // Converter pole from an AC file
    write_response("converter.dat", 80e6, false);
    write_response("flat.dat", 80e6, true);
    {
      const test::ToolRun result = tool.run("pole --response tail_gain converter.dat");
      check.that("pole, exit status 0", result.status == 0 && result.clean);
      check.near("pole, MHz", result.figure("pole_hz") / 1e6, 80.0, 0.8);
      tool.expect_failure(check, "pole of a flat response", "pole --response tail_gain flat.dat", 1, "stays within 3 dB");
      tool.expect_failure(check, "pole of a missing file", "pole --response tail_gain missing.dat", 1, "cannot open");
      tool.expect_failure(check, "pole of a missing column", "pole --response gain converter.dat", 1, "no vector 'gain'");
      garble("converter.dat", "converter_garbled.dat");
      tool.expect_failure(check, "pole of a garbled file", "pole --response tail_gain converter_garbled.dat", 1,
                          "is not a number");
    }

    // Lock window with either side the narrower
    {
      const test::ToolRun lagging = tool.run("window --reset 0.8e-9 --lagging 0.55e-9:1,0.65e-9:1,0.75e-9:0,0.85e-9:0 "
                                             "--leading 0.55e-9:1,0.65e-9:1,0.75e-9:1,0.85e-9:0");
      check.that("window, exit status 0", lagging.status == 0 && lagging.clean);
      check.near("lagging edge, ns", lagging.figure("window_lagging_s") * 1e9, 0.70, 1e-9);
      check.near("leading edge, ns", lagging.figure("window_leading_s") * 1e9, 0.80, 1e-9);
      check.near("window, lagging narrower, ns", lagging.figure("window_s") * 1e9, 1.50, 1e-9);
      const test::ToolRun leading = tool.run("window --reset 0.8e-9 --lagging 0.55e-9:1,0.65e-9:1,0.75e-9:1,0.85e-9:0 "
                                             "--leading 0.55e-9:1,0.65e-9:1,0.75e-9:0,0.85e-9:0");
      check.near("window, leading narrower, ns", leading.figure("window_s") * 1e9, 1.50, 1e-9);
      tool.expect_failure(check, "window entered again", "window --reset 0.8e-9 --lagging 0.55e-9:1,0.65e-9:0,0.75e-9:1 "
                          "--leading 0.55e-9:1,0.65e-9:0", 1, "rises again");
      tool.expect_failure(check, "window with a garbled state", "window --reset 0.8e-9 --lagging 0.55e-9:1,0.65e-9:x "
                          "--leading 0.55e-9:1,0.65e-9:0", 2, "needs OFFSET:0 or OFFSET:1");
    }

    // Divider count and delay
    const std::string divider_options =
        "divider --vdd 1.8 --clock 'v(clk)' --enable 'v(en)' --divided 'v(divclk_b)' --period 1.25e-9 ";
    write_divider("divider.dat", 400e-12);
    {
      const test::ToolRun result = tool.run(divider_options + "divider.dat");
      check.that("divider, exit status 0", result.status == 0 && result.clean);
      check.near("divider first count", result.figure("divider_first_count"), 17.0, 0.0);
      check.near("divider delay, ps", result.figure("divider_delay_s") * 1e12, 400.0, 0.2);
      write_divider("divider_late.dat", 1.6e-9);
      const test::ToolRun late = tool.run(divider_options + "divider_late.dat");
      check.that("divider 1.6 ns late reads one more edge", late.status == 0 && late.figure("divider_first_count") == 18.0);
      check.near("divider 1.6 ns late, ps", late.figure("divider_delay_s") * 1e12, 350.0, 0.2);
      tool.expect_failure(check, "divider with a period of 0.3 ns", "divider --vdd 1.8 --clock 'v(clk)' --enable 'v(en)' "
                          "--divided 'v(divclk_b)' --period 0.3e-9 divider.dat", 1, "outside one clock period");
      tool.expect_failure(check, "divider with no clock column", "divider --vdd 1.8 --clock 'v(clock)' --enable 'v(en)' "
                          "--divided 'v(divclk_b)' --period 1.25e-9 divider.dat", 1, "no vector 'v(clock)'");
      tool.expect_failure(check, "divider of a missing file", divider_options + "missing.dat", 1, "cannot open");
      garble("divider.dat", "divider_garbled.dat");
      tool.expect_failure(check, "divider of a garbled file", divider_options + "divider_garbled.dat", 1, "is not a number");
      tool.expect_failure(check, "divider with a garbled period", "divider --vdd 1.8 --clock 'v(clk)' --enable 'v(en)' "
                          "--divided 'v(divclk_b)' --period 1.25ns divider.dat", 2, "--period needs a number");
    }

    // Wrong use
    tool.expect_failure(check, "no command", "", 2, "a command is required");
    tool.expect_failure(check, "unknown command", "spline --point 0.7:700", 2, "unknown command spline");
    tool.expect_failure(check, "unknown option", "pole --respone tail_gain converter.dat", 2, "unknown option --respone");
  });
}
