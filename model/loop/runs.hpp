// Scripted loop runs
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "loop/loop.hpp"

namespace slarix::loop {

struct StartSettings {
  int ratio = 16;
  std::optional<int> band;  // preset band written with override, as the loop bench does
};

// Release rst_n after four reference edges, then write RATIO (for N other than 16) and BAND as the testbenches do
double start_from_reset(Loop& loop, const StartSettings& settings);

// Present an address, run two reference cycles and return the register as rdata gives it
int read_register(Loop& loop, unsigned address);

struct LockRun {
  bool locked = false;
  bool cal_fail = false;
  double release = 0.0;
  double closed = -1.0;  // pump_en rising, from release
  double lock = -1.0;    // lock rising, from release
  int band = 0;
  double vctrl = 0.0;
};

// Run until lock, cal_fail or the limit, counted from the reset release
LockRun run_to_lock(Loop& loop, double release, double limit);

struct StepRun {
  double settled_offset = 0.0;
  double settle_drift = 0.0;
  double step_time = 0.0;
  std::vector<double> offsets;
};

// In lock: turn off auto-recalibration and wait until the mean offsets of the last two windows have agreed
// within the tolerance at each of `hold` successive reference edges, then move the reference edges `step`
// seconds early and record the following offsets. A single agreement can fall on a turning point of a
// ringing loop, hence the hold.
StepRun run_step(Loop& loop, double step, int cycles, int window, double tolerance, int hold, double limit);

}  // namespace slarix::loop
