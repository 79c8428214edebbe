// Parameter and noise files
#include "loop/blocks.hpp"
#include "loop/params.hpp"
#include "model_support.hpp"

using namespace slarix;

int main(int argc, char** argv) {
  test::Checks check("model_params");
  return test::run_suite(check, [&] {
    if (argc != 2) throw std::runtime_error("usage: test_model_params CASES");
    const std::string cases = argv[1];
    const std::string good = test::read_file(cases + "/synthetic.params");
    const std::string noise = test::read_file(cases + "/synthetic.noise");

    // Read the synthetic set
    const loop::Parameters params = loop::parse_parameters(good, "synthetic.params");
    check.that("corner", params.corner == "synthetic");
    check.that("five ring bands", params.ring_band_hz.size() == 5 && params.ring_band_hz.count(31) == 1);
    check.near("filter C1", params.filter_c1, 30e-12, 1e-18);
    check.that("divider first count", params.divider_first_count == 18);
    const loop::NoiseFile sources = loop::parse_noise(noise, "synthetic.noise");
    check.that("seven noise sources", sources.sources.size() == 7);
    check.that("ring source is output_phase", sources.sources.size() == 7 && [&] {
      for (const auto& source : sources.sources) {
        if (source.name == "ring") return source.kind == loop::NoiseKind::OutputPhase;
      }
      return false;
    }());

    // Refuse every broken parameter file
    const auto refuse = [&](const std::string& what, const std::string& text) {
      test::expect_error(check, what, [&] { loop::parse_parameters(text, what); });
    };
    refuse("garbled line", good + "filter_r_ohm 12e3\n");
    refuse("binary noise", std::string("\x01\x02\x03 = \xff\n") + good);
    refuse("missing key", test::with_line(good, "filter_r_ohm", ""));
    refuse("missing ring table", test::with_line(good, "ring_vctrl_v", ""));
    refuse("short band list", test::with_line(good, "ring_band_8_hz", "ring_band_8_hz = 4e8 4.1e8"));
    refuse("short pump list", test::with_line(good, "pump_dn_a", "pump_dn_a = 70e-6"));
    refuse("unknown key", good + "filter_r3_ohm = 1e3\n");
    refuse("band out of range", good + "ring_band_32_hz = 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n");
    refuse("key given twice", good + "filter_r_ohm = 12e3\n");
    refuse("value not a number", test::with_line(good, "filter_c1_f", "filter_c1_f = 30pF"));
    refuse("list where one number goes", test::with_line(good, "filter_c1_f", "filter_c1_f = 30e-12 31e-12"));
    refuse("empty value", test::with_line(good, "filter_c2_f", "filter_c2_f ="));
    refuse("falling voltages", test::with_line(good, "pump_vctrl_v",
                                               "pump_vctrl_v = 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.6 1.5"));
    refuse("negative resistor", test::with_line(good, "filter_r_ohm", "filter_r_ohm = -12e3"));
    refuse("fractional first count", test::with_line(good, "divider_first_count", "divider_first_count = 17.5"));
    refuse("not a number at all", test::with_line(good, "vdd_v", "vdd_v = nan"));
    refuse("empty file", "# nothing here\n");
    test::expect_error(check, "missing file", [&] { loop::read_parameters(cases + "/no_such.params"); });

    // Refuse values that the design can't give: swapped pairs of one unit, and wrong scales
    const auto swapped = [&](const std::string& first, const std::string& second) {
      const auto value = [&](const std::string& key) {
        const auto start = good.find("\n" + key + " = ") + key.size() + 4;
        return good.substr(start, good.find('\n', start) - start);
      };
      return test::with_line(test::with_line(good, first, first + " = " + value(second)), second,
                             second + " = " + value(first));
    };
    refuse("reset pulse and window swapped", swapped("pfd_reset_s", "pfd_window_s"));
    refuse("C1 and C2 swapped", swapped("filter_c1_f", "filter_c2_f"));
    refuse("C1 a thousand times too large", test::with_line(good, "filter_c1_f", "filter_c1_f = 30e-9"));
    refuse("C1 a thousand times too small", test::with_line(good, "filter_c1_f", "filter_c1_f = 30e-15"));
    refuse("R in kOhm", test::with_line(good, "filter_r_ohm", "filter_r_ohm = 12"));
    refuse("C1 only eight times C2", test::with_line(test::with_line(good, "filter_c1_f", "filter_c1_f = 12e-12"), "filter_c2_f",
                                                     "filter_c2_f = 1.5e-12"));
    refuse("pump in mA", test::with_line(good, "pump_dn_a", "pump_dn_a = 5.4e-2 6.8e-2 6.8e-2 6.9e-2 6.9e-2 6.9e-2 "
                                                           "6.9e-2 6.9e-2 6.9e-2 6.9e-2 6.9e-2 7.0e-2 7.0e-2 7.0e-2 7.0e-2"));
    refuse("window as long as the reset pulse", test::with_line(good, "pfd_window_s", "pfd_window_s = 0.8e-9"));
    refuse("reset pulse a thousand times too long", test::with_line(good, "pfd_reset_s", "pfd_reset_s = 0.8e-6"));
    refuse("first count of N", test::with_line(good, "divider_first_count", "divider_first_count = 16"));
    refuse("converter pole below the crossover", test::with_line(good, "ring_pole_hz", "ring_pole_hz = 1.5e6"));
    refuse("supply of 3.3 V", test::with_line(good, "vdd_v", "vdd_v = 3.3"));
    refuse("vmid outside the control window", test::with_line(good, "vmid_v", "vmid_v = 0.35"));
    refuse("tail start-up longer than the count window", test::with_line(good, "tail_start_s", "tail_start_s = 2e-6"));
    refuse("bands swapped", swapped("ring_band_16_hz", "ring_band_24_hz"));
    refuse("ring in MHz", test::with_line(good, "ring_band_0_hz", "ring_band_0_hz = 344 370 394 418 441 462 483 502 521 539 "
                                                                   "556 571 586 600 612"));
    refuse("ring falling with vctrl", test::with_line(good, "ring_band_8_hz", "ring_band_8_hz = 6.8e8 6.6e8 6.5e8 6.3e8 "
                                                                               "6.1e8 6e8 5.8e8 5.6e8 5.3e8 5.1e8 4.9e8 "
                                                                               "4.6e8 4.4e8 4.1e8 3.8e8"));

    // Serve one listed band alone, as the loop bench's fit gives, and refuse the others
    std::string one_band = good;
    for (const char* key : {"ring_band_0_hz", "ring_band_8_hz", "ring_band_16_hz", "ring_band_31_hz"}) {
      one_band = test::with_line(one_band, key, "");
    }
    refuse("no ring band at all", test::with_line(one_band, "ring_band_24_hz", ""));
    const loop::Parameters single = loop::parse_parameters(one_band, "one band");
    check.that("one band read", single.ring_band_hz.size() == 1 && single.ring_band_hz.count(24) == 1);
    const loop::RingTable table(single);
    check.near("listed band served as written", table.frequency(24, single.ring_vctrl.front()),
               single.ring_band_hz.at(24).front(), 1e-3);
    test::expect_error(check, "unlisted band refused with one band listed", [&] { table.frequency(25, 0.8); });

    // Refuse every broken noise file
    const auto refuse_noise = [&](const std::string& what, const std::string& text) {
      test::expect_error(check, what, [&] { loop::parse_noise(text, what); });
    };
    refuse_noise("noise: garbled line", noise + "noise_x_output_time\n");
    refuse_noise("noise: missing key", test::with_line(noise, "ring_qmax_c", ""));
    refuse_noise("noise: short source", test::with_line(noise, "noise_pump_pump_current", "noise_pump_pump_current = 1e-22 1e-22"));
    refuse_noise("noise: unknown kind", noise + "noise_pump_pump_charge = 1 1 1 1 1 1\n");
    refuse_noise("noise: source without a name", noise + "noise_output_time = 1 1 1 1 1 1\n");
    refuse_noise("noise: negative density", test::with_line(noise, "noise_edges_input_time", "noise_edges_input_time = 1 1 1 -1 1 1"));
  });
}
