// Ring sweep tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/ngspice_log.hpp"
#include "measure/ring.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;
using measure::BandTuning;

namespace {

constexpr double pi = 3.14159265358979323846;

// Complementary sine nodes about 1.2 V, p0 rising through p4 at first_edge + k / frequency
std::pair<measure::Trace, measure::Trace> ring_pair(double frequency, double first_edge, double end) {
  const std::vector<double> time = test::time_grid(end, 1.0 / frequency / 60.0, 21);
  measure::Trace plus{"v(p0)", time, {}};
  measure::Trace minus{"v(p4)", time, {}};
  for (double t : time) {
    const double swing = 0.5 * std::sin(2.0 * pi * frequency * (t - first_edge));
    plus.value.push_back(1.2 + swing);
    minus.value.push_back(1.2 - swing);
  }
  return {plus, minus};
}

// Bands 0 to 31 with mids 10 MHz apart from 480 MHz, each reaching 8 below and 20 above
std::vector<BandTuning> even_bands() {
  std::vector<BandTuning> bands;
  for (int k = 0; k < 32; ++k) {
    const double mid = 480.0 + 10.0 * k;
    bands.push_back({mid - 8.0, mid, mid + 20.0});
  }
  return bands;
}

}  // namespace

int main() {
  test::Checks check("ring");
  return test::run_suite(check, [&] {
    // Take the frequency of a known differential pair
    {
      const auto [plus, minus] = ring_pair(812.5e6, 0.3e-9, 14e-9);
      const double hertz = measure::differential_frequency(plus, minus, 0.1, 1, 6);
      check.near("812.5 MHz pair, MHz", hertz / 1e6, 812.5, 0.01);
      const std::vector<double> edges = measure::differential_edges(plus, minus, 0.1);
      check.near("first rising crossing of p0 - p4, ns", edges.empty() ? -1.0 : edges[0] * 1e9, 0.3, 1e-3);

      // Swap the nodes: the rising crossing moves by half a period
      const std::vector<double> swapped = measure::differential_edges(minus, plus, 0.1);
      check.near("first rising crossing of p4 - p0, ns", swapped.empty() ? -1.0 : swapped[0] * 1e9,
                 0.3 + 0.5 / 0.8125, 1e-3);
    }

    // Refuse a pair with too few periods, a flat pair and two time bases
    {
      const auto [plus, minus] = ring_pair(500e6, 0.3e-9, 8e-9);
      check.fails("three periods against six needed", [&] { measure::differential_frequency(plus, minus, 0.1, 1, 6); });
      measure::Trace flat_plus{"v(p0)", plus.time, std::vector<double>(plus.time.size(), 1.5)};
      measure::Trace flat_minus{"v(p4)", plus.time, std::vector<double>(plus.time.size(), 1.0)};
      check.fails("a stopped ring", [&] { measure::differential_frequency(flat_plus, flat_minus, 0.1, 1, 6); });
      measure::Trace shifted = minus;
      shifted.time.back() += 1e-12;
      check.fails("different time bases", [&] { measure::differential_edges(plus, shifted, 0.1); });
    }

    // Crossings in both directions and the span of a window
    {
      const auto [plus, minus] = ring_pair(500e6, 0.3e-9, 12e-9);
      const std::vector<double> crossings = measure::differential_crossings(plus, minus, 0.1);
      check.that("two crossings a period", crossings.size() == 12);
      check.near("first crossing, ns", crossings.empty() ? -1.0 : crossings[0] * 1e9, 0.3, 1e-3);
      check.near("second crossing half a period on, ns", crossings.size() < 2 ? -1.0 : crossings[1] * 1e9, 1.3, 1e-3);

      // One period from 2.3 ns, and two from 4.3 ns in a longer window
      const measure::WindowSpan one = measure::window_span(plus, minus, 0.1, 2.0e-9, 4.5e-9);
      check.near("one-period window, MHz", one.frequency / 1e6, 500.0, 0.01);
      check.that("one period", one.periods == 1);
      check.near("window starts at the crossing of 2.3 ns", one.first * 1e9, 2.3, 1e-3);
      const measure::WindowSpan two = measure::window_span(plus, minus, 0.1, 4.0e-9, 8.5e-9);
      check.that("two periods", two.periods == 2);
      check.near("two-period window, MHz", two.frequency / 1e6, 500.0, 0.01);

      // A window with an even count of crossings, a short one and one past the trace
      check.fails("two crossings", [&] { measure::window_span(plus, minus, 0.1, 2.0e-9, 3.5e-9); });
      check.fails("one crossing", [&] { measure::window_span(plus, minus, 0.1, 2.0e-9, 2.5e-9); });
      check.fails("window past the trace", [&] { measure::window_span(plus, minus, 0.1, 10e-9, 13e-9); });
      check.fails("backwards window", [&] { measure::window_span(plus, minus, 0.1, 4e-9, 2e-9); });
    }

    // Windows named by the bench's log
    {
      const std::string log =
          "ring bench at vdd = 1.8 V\n"
          "ring window: band 31 point 2 file ring_2_31.dat from 9.01879E-09 to 1.00199E-08\n"
          "crossing = 1e-9\n"
          "ring window: band 7 point 0 file ring_0_12.dat from 1.2e-07 to 1.25e-07\n";
      const std::vector<measure::RingWindow> windows = measure::ring_windows(log);
      check.that("two windows", windows.size() == 2);
      if (windows.size() == 2) {
        check.that("band and point of the first", windows[0].band == 31 && windows[0].point == 2);
        check.that("file of the second", windows[1].file == "ring_0_12.dat");
        check.near("start of the first, ns", windows[0].from * 1e9, 9.01879, 1e-9);
        check.near("end of the second, ns", windows[1].to * 1e9, 125.0, 1e-9);
      }
      check.that("no windows in a log without them", measure::ring_windows("cpu_s = 4\n").empty());
      check.fails("garbled window time",
                  [&] { measure::ring_windows("ring window: band 1 point 0 file a.dat from 1e-9x to 2e-9\n"); });
      check.fails("window line without its file",
                  [&] { measure::ring_windows("ring window: band 1 point 0 from 1e-9 to 2e-9\n"); });
      check.fails("backwards window line",
                  [&] { measure::ring_windows("ring window: band 1 point 0 file a.dat from 3e-9 to 2e-9\n"); });
    }

    // Range ends and gaps
    {
      std::vector<BandTuning> bands = even_bands();
      check.near("lowest frequency, MHz", measure::lowest_frequency(bands), 472.0, 1e-9);
      check.near("highest frequency, MHz", measure::highest_frequency(bands), 810.0, 1e-9);
      check.near("no gap, MHz", measure::widest_gap(bands, 500.0, 800.0), 0.0, 1e-9);

      // Two gaps of unequal width, in both orders
      std::vector<BandTuning> first = {{480, 500, 560}, {570, 600, 650}, {680, 700, 820}};
      std::vector<BandTuning> second = {{480, 500, 560}, {590, 600, 650}, {660, 700, 820}};
      check.near("gaps of 10 and 30 MHz, MHz", measure::widest_gap(first, 500.0, 800.0), 30.0, 1e-9);
      check.near("gaps of 30 and 10 MHz, MHz", measure::widest_gap(second, 500.0, 800.0), 30.0, 1e-9);
      std::vector<BandTuning> short_top = {{480, 500, 760}};
      std::vector<BandTuning> high_bottom = {{520, 600, 820}};
      check.near("top not reached, MHz", measure::widest_gap(short_top, 500.0, 800.0), 40.0, 1e-9);
      check.near("bottom not reached, MHz", measure::widest_gap(high_bottom, 500.0, 800.0), 20.0, 1e-9);
      check.fails("no bands", [&] { measure::widest_gap({}, 500.0, 800.0); });
    }

    // Tuning in steps, the worst band first and last
    {
      std::vector<BandTuning> bands = even_bands();
      measure::TuningFigures figures = measure::band_tuning(bands);
      check.near("even bands tune 2.8 steps", figures.least_range, 2.8, 1e-9);
      check.near("reach above, steps", figures.least_above, 2.0, 1e-9);
      check.near("reach below, steps", figures.least_below, 0.8, 1e-9);

      bands[3] = {bands[3].mid - 6.0, bands[3].mid, bands[3].mid + 15.0};
      bands[30] = {bands[30].mid - 5.0, bands[30].mid, bands[30].mid + 14.0};
      figures = measure::band_tuning(bands);
      check.near("worst band high in the list, steps", figures.least_range, 1.9, 1e-9);
      check.that("worst band is 30", figures.least_band == 30);

      bands[3] = {bands[3].mid - 5.0, bands[3].mid, bands[3].mid + 13.0};
      figures = measure::band_tuning(bands);
      check.near("worst band low in the list, steps", figures.least_range, 1.8, 1e-9);
      check.that("worst band is 3", figures.least_band == 3);
      check.near("least reach below, steps", figures.least_below, 0.5, 1e-9);

      // Band 31 measures its step below, a wider one above for the others
      std::vector<BandTuning> top = {{700, 710, 730}, {720, 730, 790}};
      figures = measure::band_tuning(top);
      check.near("two bands, least range in steps of 20 MHz", figures.least_range, 1.5, 1e-9);

      std::vector<BandTuning> falling = even_bands();
      std::swap(falling[10], falling[11]);
      check.fails("a band slower than the one below", [&] { measure::band_tuning(falling); });
      std::vector<BandTuning> backwards = even_bands();
      backwards[5] = {backwards[5].high, backwards[5].mid, backwards[5].low};
      check.fails("a band that falls with vctrl", [&] { measure::band_tuning(backwards); });
    }

    // The band that the search leaves
    {
      std::vector<BandTuning> bands = {{700, 790, 900}, {720, 805, 920}, {730, 812.4, 930}, {740, 812.5, 940}};
      check.that("812.4 MHz counts 64, 812.5 MHz counts 65", measure::search_band(bands, 800.0) == 2);
      std::vector<BandTuning> slow = {{500, 600, 700}, {600, 700, 790}};
      check.that("no band fast, top band", measure::search_band(slow, 800.0) == 1);
      std::vector<BandTuning> fast = {{800, 820, 900}};
      check.fails("every band fast", [&] { measure::search_band(fast, 800.0); });
    }

    // Gain at the target from the parabola
    {
      auto f = [](double v) { return 700.0 + 200.0 * (v - 0.4) + 50.0 * (v - 0.4) * (v - 0.4); };
      const BandTuning band{f(0.4), f(0.85), f(1.3)};
      const measure::GainPoint gain = measure::gain_at(band, 0.4, 0.85, 1.3, 800.0);
      const double v = 0.4 + (-200.0 + std::sqrt(200.0 * 200.0 + 4.0 * 50.0 * 100.0)) / (2.0 * 50.0);
      check.near("vctrl at 800 MHz, V", gain.vctrl, v, 1e-9);
      check.near("slope at 800 MHz, MHz/V", gain.mhz_per_v, 200.0 + 100.0 * (v - 0.4), 1e-6);
      check.fails("target above the band", [&] { measure::gain_at(band, 0.4, 0.85, 1.3, 950.0); });
      check.fails("target below the band", [&] { measure::gain_at(band, 0.4, 0.85, 1.3, 650.0); });
    }

    // Averages and the tail ratio
    {
      measure::Trace ramp{"ramp", {0.0, 1.0, 2.0, 4.0}, {0.0, 1.0, 2.0, 4.0}};
      check.near("ramp average from 0.5 to 3", measure::average_between(ramp, 0.5, 3.0), 1.75, 1e-12);
      check.fails("window past the trace", [&] { measure::average_between(ramp, 1.0, 5.0); });
      check.near("ring of four at 3.2 mA over 200 uA", measure::tail_ratio(-3.2e-3, 200e-6, 4), 4.0, 1e-12);
      check.fails("ring supply sinking current", [&] { measure::tail_ratio(3.2e-3, 200e-6, 4); });
      check.fails("master without current", [&] { measure::tail_ratio(-3.2e-3, 0.0, 4); });
    }

    // Supply pushing and the ripple that makes -30 dBc
    {
      check.near("20 MHz over 50 mV, MHz/V", measure::supply_pushing(800.0, 1.8, 820.0, 1.85), 400.0, 1e-9);
      check.near("a ring that slows with its supply, MHz/V", measure::supply_pushing(800.0, 1.8, 790.0, 1.85), -200.0,
                 1e-9);
      check.fails("raised supply below the run's", [&] { measure::supply_pushing(800.0, 1.85, 820.0, 1.8); });
      check.fails("no frequency", [&] { measure::supply_pushing(0.0, 1.8, 820.0, 1.85); });

      // beta = 2 x 10^(-1.5) = 0.0632, so 590 MHz/V needs 0.0632 x 50 / 590 V
      check.near("590 MHz/V, mV", measure::spur_ripple_mv(590.0, 50.0, -30.0), 5.3594, 1e-3);
      check.near("sign of the pushing ignored, mV", measure::spur_ripple_mv(-590.0, 50.0, -30.0), 5.3594, 1e-3);
      check.near("-40 dBc, mV", measure::spur_ripple_mv(400.0, 50.0, -40.0),
                 2.0 * 0.01 * 50.0 / 400.0 * 1e3, 1e-9);
      check.fails("no pushing", [&] { measure::spur_ripple_mv(0.0, 50.0, -30.0); });
      check.fails("spur above the carrier", [&] { measure::spur_ripple_mv(400.0, 50.0, 3.0); });
    }

    // Temperature reach of a band that speeds up as it warms
    {
      // 780 to 900 MHz at 27 C, both ends rising 2 MHz/K, threshold falling 1 mV/K
      auto warm = [](double celsius) {
        const double shift = 2.0 * (celsius - 27.0);
        return measure::ReachPoint{celsius, 780.0 + shift, 900.0 + shift, 0.6 - 1e-3 * (celsius - 27.0)};
      };
      const measure::ReachPoint start = warm(27.0);

      // Warming takes 0.40 V above 800 MHz after 10 K, cooling 1.30 V below it after 50 K
      const measure::Reach warming = measure::temperature_reach(start, {warm(51.5), warm(76.0)}, 125.0, 800.0);
      check.that("warming found", warming.found);
      check.near("warming, K", warming.kelvin, 10.0, 1e-9);
      const measure::Reach cooling = measure::temperature_reach(start, {warm(-6.5), warm(10.25), warm(-40.0)}, -40.0, 800.0);
      check.that("cooling found", cooling.found);
      check.near("cooling, points out of order, K", cooling.kelvin, 50.0, 1e-9);

      // A band that slows as it warms fails at the other end
      auto slowing = [](double celsius) {
        const double shift = -1.0 * (celsius - 27.0);
        return measure::ReachPoint{celsius, 700.0 + shift, 830.0 + shift, 0.6 - 1e-3 * (celsius - 27.0)};
      };
      const measure::Reach slow = measure::temperature_reach(slowing(27.0), {slowing(76.0), slowing(125.0)}, 125.0, 800.0);
      check.that("slowing band, warming found", slow.found);
      check.near("slowing band, warming, K", slow.kelvin, 30.0, 1e-9);

      // The earlier of two failing ends decides, in both orders
      const measure::ReachPoint centre{27.0, 790.0, 810.0, 0.6};
      const measure::ReachPoint low_first{76.0, 830.0, 795.0, 0.55};
      const measure::ReachPoint high_first{76.0, 810.0, 780.0, 0.55};
      check.near("low end fails first, K", measure::temperature_reach(centre, {low_first}, 125.0, 800.0).kelvin,
                 49.0 * 10.0 / 40.0, 1e-9);
      check.near("high end fails first, K", measure::temperature_reach(centre, {high_first}, 125.0, 800.0).kelvin,
                 49.0 * 10.0 / 30.0, 1e-9);

      // The whole way, and points that stop short of it
      auto wide = [](double celsius) {
        return measure::ReachPoint{celsius, 600.0, 1000.0, 0.6 - 1e-3 * (celsius + 40.0)};
      };
      const measure::Reach whole = measure::temperature_reach(wide(-40.0), {wide(1.25), wide(42.5), wide(125.0)}, 125.0, 800.0);
      check.that("whole way found", whole.found);
      check.near("whole way, K", whole.kelvin, 165.0, 1e-9);
      const measure::Reach short_points = measure::temperature_reach(wide(-40.0), {wide(1.25), wide(42.5)}, 125.0, 800.0);
      check.that("points short of the end, not found", !short_points.found && !short_points.reason.empty());
      check.that("no points, not found", !measure::temperature_reach(wide(-40.0), {}, 125.0, 800.0).found);

      // A threshold that stays put shows models left at the run's temperature
      measure::ReachPoint stuck = warm(51.5);
      stuck.threshold = start.threshold;
      const measure::Reach frozen = measure::temperature_reach(start, {stuck}, 125.0, 800.0);
      check.that("threshold that does not follow, not found",
                 !frozen.found && frozen.reason.find("threshold") != std::string::npos);
      measure::ReachPoint backwards = warm(-6.5);
      backwards.threshold = start.threshold - 0.01;
      check.that("threshold falling as it cools, not found",
                 !measure::temperature_reach(start, {backwards}, -40.0, 800.0).found);

      check.fails("start off the target", [&] { measure::temperature_reach(warm(40.0), {warm(76.0)}, 125.0, 800.0); });
      check.fails("point on the other side", [&] { measure::temperature_reach(start, {warm(10.0)}, 125.0, 800.0); });
      check.fails("point past the end", [&] { measure::temperature_reach(start, {warm(130.0)}, 125.0, 800.0); });
      check.fails("two points at one temperature",
                  [&] { measure::temperature_reach(start, {warm(51.5), warm(51.5)}, 125.0, 800.0); });
      check.fails("start at the end", [&] { measure::temperature_reach(start, {warm(51.5)}, 27.0, 800.0); });
    }

    // Preset, operating point and extra windows named by the log
    {
      const std::string log =
          "ring operating point: vdd 1.8 celsius -40 threshold 0.647042\n"
          "ring preset: band 26 vctrl 0.892189\n"
          "ring supply window: band 26 vctrl 0.892189 vdd 1.85 file ring_extra_2.dat from 9.95689E-09 to 1.13518E-08\n"
          "ring temperature window: band 26 vctrl 1.3 celsius 1.25 threshold 0.601937 file ring_extra_3.dat from "
          "8.89477E-09 to 1.01929E-08\n";
      const measure::PresetChoice preset = measure::preset_choice(log);
      check.that("preset chosen, band 26", preset.chosen && preset.band == 26);
      check.near("preset vctrl, V", preset.vctrl, 0.892189, 1e-12);
      const measure::OperatingPoint own = measure::operating_point(log);
      check.near("operating point celsius", own.celsius, -40.0, 1e-12);
      check.near("operating point threshold, V", own.threshold, 0.647042, 1e-12);
      const std::vector<measure::SupplyWindow> supply = measure::supply_windows(log);
      check.that("one supply window at 1.85 V", supply.size() == 1 && supply[0].vdd == 1.85);
      const std::vector<measure::TemperatureWindow> temperature = measure::temperature_windows(log);
      check.that("one temperature window", temperature.size() == 1);
      if (temperature.size() == 1) {
        check.near("temperature window celsius", temperature[0].celsius, 1.25, 1e-12);
        check.that("temperature window file", temperature[0].file == "ring_extra_3.dat");
      }
      const measure::PresetChoice none = measure::preset_choice("ring preset: none, every band counts fast at vmid\n");
      check.that("no preset, with its reason", !none.chosen && none.reason == "every band counts fast at vmid");
      check.fails("no preset line", [&] { measure::preset_choice("cpu_s = 3\n"); });
      check.fails("two preset lines",
                  [&] { measure::preset_choice("ring preset: band 2 vctrl 0.9\nring preset: band 3 vctrl 0.9\n"); });
      check.fails("garbled preset vctrl", [&] { measure::preset_choice("ring preset: band 2 vctrl 0.9V\n"); });
      check.fails("no operating point", [&] { measure::operating_point("ring preset: band 2 vctrl 0.9\n"); });
      check.fails("supply window without its supply",
                  [&] { measure::supply_windows("ring supply window: band 2 vctrl 0.9 file a.dat from 1e-9 to 2e-9\n"); });
      check.fails("backwards temperature window", [&] {
        measure::temperature_windows(
            "ring temperature window: band 2 vctrl 0.4 celsius 3 threshold 0.6 file a.dat from 3e-9 to 2e-9\n");
      });
    }

    // CPU time from the ngspice log
    {
      const std::string log =
          "Netlist loading time= 0.5\nSubckt and Param expansion time= 1.5\nNetlist parsing time= 0.25\n"
          "Total analysis time (seconds) = 100\nTotal analysis time (seconds) = 240.75\n";
      check.near("cpu seconds", measure::ngspice_cpu_seconds(log), 243.0, 1e-9);
      check.fails("no analysis time", [&] { measure::ngspice_cpu_seconds("Netlist loading time= 0.5\n"); });
      check.fails("garbled analysis time",
                  [&] { measure::ngspice_cpu_seconds("Total analysis time (seconds) = lots\n"); });
    }
  });
}
