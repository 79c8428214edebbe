// Test checks
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>

#include "measure/waveform.hpp"

namespace slarix::test {

class Checks {
 public:
  explicit Checks(std::string suite) : suite_(std::move(suite)) {}

  void near(const std::string& what, double got, double want, double tolerance) {
    const bool pass = std::isfinite(got) && std::abs(got - want) <= tolerance;
    report(pass, what, "got " + format(got) + ", want " + format(want) + " +- " + format(tolerance));
  }

  void that(const std::string& what, bool condition) { report(condition, what, ""); }

  // Expect a measurement error and show its message
  template <typename Action>
  void fails(const std::string& what, Action&& action) {
    try {
      action();
    } catch (const measure::MeasureError& error) {
      report(true, what, std::string("error: ") + error.what());
      return;
    } catch (const std::exception& error) {
      report(false, what, std::string("wrong exception: ") + error.what());
      return;
    }
    report(false, what, "no error raised");
  }

  int finish() const {
    std::printf("%s: %d checks, %d failed\n", suite_.c_str(), count_, failed_);
    return failed_ == 0 && count_ > 0 ? 0 : 1;
  }

 private:
  static std::string format(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
  }

  void report(bool pass, const std::string& what, const std::string& detail) {
    ++count_;
    if (!pass) ++failed_;
    std::printf("%s: %s %s%s%s\n", suite_.c_str(), pass ? "ok  " : "FAIL", what.c_str(),
                detail.empty() ? "" : " (", detail.empty() ? "" : (detail + ")").c_str());
    std::fflush(stdout);
  }

  std::string suite_;
  int count_ = 0;
  int failed_ = 0;
};

// Run a suite body, counting an escaped exception as a failed check
template <typename Body>
int run_suite(Checks& check, Body&& body) {
  try {
    body();
  } catch (const std::exception& error) {
    check.that(std::string("unexpected error: ") + error.what(), false);
  }
  return check.finish();
}

}  // namespace slarix::test
