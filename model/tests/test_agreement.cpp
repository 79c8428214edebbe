// Model agreement tests
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "measure/agreement.hpp"

using namespace slarix;

namespace {

constexpr double step = 2000e-12;

// A decaying response of 10 cycles from the step on
std::vector<double> decay(double first, double factor) {
  std::vector<double> offsets;
  for (int k = 0; k < 10; ++k) offsets.push_back(first * std::pow(factor, k));
  return offsets;
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream output(path);
  output << text;
}

}  // namespace

int main() {
  test::Checks check("agreement");
  return test::run_suite(check, [&] {
    std::printf("agreement: comparing known responses\n");

    // Known gap: 100 ps at cycle 3 against a 2 ns step is 5 %
    const std::vector<double> transistor = decay(2000e-12, 0.7);
    std::vector<double> model = transistor;
    model[3] += 100e-12;
    model[6] -= 40e-12;
    const measure::AgreementFigures known = measure::model_agreement(transistor, model, step);
    check.near("100 ps gap at cycle 3 is 5 %", known.error_fraction * 100.0, 5.0, 1e-9);
    check.that("worst cycle is 3", known.worst_cycle == 3);
    check.that("10 cycles compared", known.cycles == 10);

    // Worst gap found in both orders, and symmetric in the two responses
    std::vector<double> early = transistor;
    early[1] += 300e-12;
    early[8] += 60e-12;
    std::vector<double> late = transistor;
    late[1] += 60e-12;
    late[8] += 300e-12;
    check.near("larger gap first, 15 %", measure::model_agreement(transistor, early, step).error_fraction * 100.0,
               15.0, 1e-9);
    check.near("larger gap last, 15 %", measure::model_agreement(transistor, late, step).error_fraction * 100.0,
               15.0, 1e-9);
    check.that("larger gap last, cycle 8", measure::model_agreement(transistor, late, step).worst_cycle == 8);
    check.near("responses swapped, same 15 %",
               measure::model_agreement(early, transistor, step).error_fraction * 100.0, 15.0, 1e-9);

    // A model that corrects twice as fast shows a large gap
    const double faster = measure::model_agreement(transistor, decay(2000e-12, 0.49), step).error_fraction;
    check.near("twice the decay rate, gap at cycle 2", faster * 100.0, (0.49 - 0.2401) * 100.0, 1e-6);

    // Refuse a swapped sign, a short or unequal response, and a zero step
    std::vector<double> flipped = transistor;
    for (double& offset : flipped) offset = -offset;
    check.fails("model with the step's sign swapped", [&] { measure::model_agreement(transistor, flipped, step); });
    check.fails("step of the wrong sign", [&] { measure::model_agreement(transistor, model, -step); });
    check.fails("unequal lengths", [&] {
      measure::model_agreement(transistor, std::vector<double>(transistor.begin(), transistor.end() - 1), step);
    });
    check.fails("two cycles only", [&] {
      measure::model_agreement({2e-9, 1e-9}, {2e-9, 1e-9}, step);
    });
    check.fails("zero step", [&] { measure::model_agreement(transistor, model, 0.0); });
    std::vector<double> missing = transistor;
    missing[4] = std::nan("");
    check.fails("a cycle that is not a number", [&] { measure::model_agreement(transistor, missing, step); });

    // Read response files
    std::printf("agreement: reading response files\n");
    write_text("good.txt", "# cycle offset\n0 2.0e-9\n1 1.4e-9  # comment\n\n2 0.98e-9\n");
    const std::vector<double> read = measure::read_response("good.txt");
    check.that("three cycles read", read.size() == 3);
    check.near("second offset", read.size() == 3 ? read[1] : 0.0, 1.4e-9, 1e-21);
    write_text("skipped.txt", "0 2e-9\n2 1e-9\n");
    check.fails("a skipped cycle", [] { measure::read_response("skipped.txt"); });
    write_text("garbled.txt", "0 2e-9\n1 1.3e-9x\n");
    check.fails("a garbled offset", [] { measure::read_response("garbled.txt"); });
    write_text("extra.txt", "0 2e-9 5\n");
    check.fails("an extra field", [] { measure::read_response("extra.txt"); });
    write_text("empty.txt", "# nothing\n");
    check.fails("an empty file", [] { measure::read_response("empty.txt"); });
    check.fails("a missing file", [] { measure::read_response("no_such_file.txt"); });
  });
}
