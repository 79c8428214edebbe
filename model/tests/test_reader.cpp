// Waveform reader tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/waveform.hpp"
#include "wrdata_writer.hpp"

using namespace slarix;
using measure::Layout;
using measure::WaveformFile;

namespace {

void write_text(const std::string& path, const std::string& text) {
  std::ofstream stream(path);
  stream << text;
}

}  // namespace

int main(int argc, char** argv) {
  test::Checks check("reader");
  if (argc != 2) {
    std::printf("reader: FAIL needs the folder of committed waveform cases\n");
    return 1;
  }
  const std::string cases = argv[1];
  return test::run_suite(check, [&] {
    const std::vector<double> time{0.0, 1e-9, 2e-9};
    const std::vector<test::Column> columns{{"v(ref)", {0.0, 0.9, 1.8}}, {"i(vdd)", {-1e-3, -2e-3, -3e-3}}};

    // Read both layouts with and without a header
    for (const Layout layout : {Layout::Pairs, Layout::SingleScale}) {
      for (const bool header : {true, false}) {
        const std::string name = std::string(layout == Layout::Pairs ? "pairs" : "single") +
                                 (header ? "_header" : "_plain");
        test::write_wrdata(name + ".txt", time, columns, layout, header);
        const WaveformFile file = WaveformFile::read(name + ".txt", header ? std::nullopt : std::optional(layout));
        check.that(name + " has two vectors of three rows", file.vectors() == 2 && file.rows() == 3);
        check.that(name + " layout", file.layout() == layout);
        const measure::Trace& current = file.trace(header ? "I(VDD)" : "2");
        check.near(name + " current at 2 ns, mA", current.value[2] * 1e3, -3.0, 1e-12);
        check.near(name + " time of row 2, ns", current.time[1] * 1e9, 1.0, 1e-12);
        check.that(name + " vector by number", file.trace("1").value[1] == 0.9);
      }
    }

    // Read the committed ngspice files
    for (const std::string name : {"ref_div_plain", "ref_div_pairs", "ref_div_single"}) {
      const std::string path = cases + "/" + name + ".txt";
      const WaveformFile file = WaveformFile::read(path, std::nullopt);
      const bool header = name != "ref_div_plain";
      check.that(name + " has four vectors", file.vectors() == 4);
      check.that(name + " layout", file.layout() == (name == "ref_div_single" ? Layout::SingleScale : Layout::Pairs));
      const measure::Trace& supply = file.trace(header ? "i(vsupply)" : "4");
      check.near(name + " supply current, mA", supply.value.back() * 1e3, -2.0, 1e-9);
      check.near(name + " record end, ns", supply.end() * 1e9, 116.0, 1e-6);
    }

    // Refuse bad input
    check.fails("missing file", [] { WaveformFile::read("no_such_file.txt", std::nullopt); });

    write_text("empty.txt", "\n\n");
    check.fails("empty file", [] { WaveformFile::read("empty.txt", std::nullopt); });

    write_text("header_only.txt", " time v(ref)\n");
    check.fails("header without rows", [] { WaveformFile::read("header_only.txt", std::nullopt); });

    write_text("garbled.txt", " 0.0 0.0\n 1e-9 0.9\n 2e-9 O.9\n");
    check.fails("letter O in a number", [] { WaveformFile::read("garbled.txt", std::nullopt); });

    write_text("words.txt", " 0.0 0.0\n ngspice stopped\n");
    check.fails("line of words", [] { WaveformFile::read("words.txt", std::nullopt); });

    write_text("truncated.txt", " 0.0 0.0 0.0 1.8\n 1e-9 0.9 1e-9 1.8\n 2e-9 1.8 2e-\n");
    check.fails("truncated last row", [] { WaveformFile::read("truncated.txt", std::nullopt); });

    write_text("cut_in_field.txt", " 0.0 0.0\n 1e-9 0.9\n 2e-9 1.8000");
    check.fails("cut inside the last field", [] { WaveformFile::read("cut_in_field.txt", std::nullopt); });

    write_text("short_row.txt", " 0.0 0.0 0.0 1.8\n 1e-9 0.9 1e-9\n 2e-9 1.8 2e-9 1.8\n");
    check.fails("row with a field missing", [] { WaveformFile::read("short_row.txt", std::nullopt); });

    write_text("repeated_time.txt", " 0.0 0.0\n 1e-9 0.9\n 1e-9 1.8\n");
    check.fails("repeated time", [] { WaveformFile::read("repeated_time.txt", std::nullopt); });

    write_text("backward_time.txt", " 0.0 0.0 0.0 0.0\n 2e-9 0.9 2e-9 0.9\n 3e-9 1.8 1e-9 1.8\n");
    check.fails("time going back in the second pair", [] { WaveformFile::read("backward_time.txt", std::nullopt); });

    write_text("nan.txt", " 0.0 0.0\n 1e-9 nan\n 2e-9 1.8\n");
    check.fails("NaN value", [] { WaveformFile::read("nan.txt", std::nullopt); });

    write_text("inf.txt", " 0.0 0.0\n 1e-9 -inf\n 2e-9 1.8\n");
    check.fails("infinite value", [] { WaveformFile::read("inf.txt", std::nullopt); });

    write_text("odd.txt", " 0.0 0.0 1.8\n 1e-9 0.9 1.8\n");
    check.fails("three columns read as pairs", [] { WaveformFile::read("odd.txt", Layout::Pairs); });
    check.that("three columns read as single scale",
               WaveformFile::read("odd.txt", Layout::SingleScale).vectors() == 2);

    check.fails("paired header read as single scale",
                [] { WaveformFile::read("pairs_header.txt", Layout::SingleScale); });

    write_text("twice.txt", " time v(a) v(a)\n 0.0 0.0 1.8\n 1e-9 0.9 1.8\n");
    check.fails("vector name used twice", [] { WaveformFile::read("twice.txt", std::nullopt).trace("v(a)"); });

    check.fails("missing vector", [] { WaveformFile::read("pairs_header.txt", std::nullopt).trace("v(div)"); });
    check.fails("vector number out of range", [] { WaveformFile::read("pairs_plain.txt", std::nullopt).trace("3"); });
    check.fails("name asked of a file without header",
                [] { WaveformFile::read("pairs_plain.txt", std::nullopt).trace("v(ref)"); });
  });
}
