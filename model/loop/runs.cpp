// Scripted loop runs
#include "loop/runs.hpp"

#include <cmath>

namespace slarix::loop {

double start_from_reset(Loop& loop, const StartSettings& settings) {
  if (settings.ratio < 10 || settings.ratio > 16) throw ModelError("the ratio must lie from 10 to 16");
  if (settings.band && (*settings.band < 0 || *settings.band >= band_count)) throw ModelError("the band must lie from 0 to 31");
  const double period = loop.reference_period();

  // Release at the falling reference edge after four rising ones, and write three cycles later
  const double release = loop.time() + 4.0 * period;
  loop.release_reset(release);
  double write = release + 3.0 * period;
  if (settings.ratio != 16) {
    loop.write_register(write, reg_ratio, static_cast<unsigned>(settings.ratio - 10));
    write += period;
  }
  if (settings.band) loop.write_register(write, reg_band, 0x80u | static_cast<unsigned>(*settings.band));
  return release;
}

int read_register(Loop& loop, unsigned address) {
  loop.select_register(loop.time(), address);
  loop.run_until(loop.time() + 2.0 * loop.reference_period());
  return loop.outputs().rdata;
}

LockRun run_to_lock(Loop& loop, double release, double limit) {
  LockRun run;
  run.release = release;
  const double end = release + limit;
  while (loop.time() < end) {
    if (!loop.run_until_change(end, out_pump_en | out_lock | out_cal_fail)) break;
    const Outputs& outputs = loop.outputs();
    if (outputs.pump_en && run.closed < 0.0) run.closed = loop.time() - release;
    if (outputs.cal_fail) {
      run.cal_fail = true;
      break;
    }
    if (outputs.lock) {
      run.locked = true;
      run.lock = loop.time() - release;
      break;
    }
  }
  run.band = loop.outputs().band;
  run.vctrl = loop.vctrl();
  return run;
}

StepRun run_step(Loop& loop, double step, int cycles, int window, double tolerance, int hold, double limit) {
  if (cycles < 1 || window < 1 || hold < 1) throw ModelError("the step needs at least one cycle and a window of one");
  const double period = loop.reference_period();
  if (!(std::abs(step) < 0.5 * period)) throw ModelError("the step must be smaller than half a reference period");

  // Keep the loop closed through the step's misses
  loop.write_register(loop.time(), reg_ctrl, 0x01);

  // Wait until two successive windows agree
  const double end = loop.time() + limit;
  StepRun run;
  bool settled = false;
  int held = 0;
  while (loop.time() < end) {
    loop.run_until(loop.time() + period);
    if (!loop.outputs().pump_en) throw ModelError("the loop opened while settling");
    const std::vector<EdgeOffset> offsets = loop.edge_offsets();
    if (offsets.size() < static_cast<std::size_t>(2 * window)) continue;
    const auto mean = [&](std::size_t from) {
      double sum = 0.0;
      for (std::size_t i = from; i < from + static_cast<std::size_t>(window); ++i) sum += offsets[i].offset;
      return sum / window;
    };
    const double later = mean(offsets.size() - window);
    const double earlier = mean(offsets.size() - 2 * window);
    held = std::abs(later - earlier) <= tolerance ? held + 1 : 0;
    if (held >= hold) {
      run.settled_offset = later;
      run.settle_drift = later - earlier;
      settled = true;
      break;
    }
  }
  if (!settled) throw ModelError("the edge offset did not settle");

  // Step half a period after the latest reference edge
  const double last_edge = loop.reference_edges().back();
  run.step_time = last_edge + 0.5 * period;
  while (run.step_time < loop.time()) run.step_time += period;
  loop.run_until(run.step_time);
  loop.step_reference(run.step_time, step);
  loop.run_until(run.step_time + (cycles + 1.0) * period);
  for (const EdgeOffset& offset : loop.edge_offsets()) {
    if (offset.reference >= run.step_time && run.offsets.size() < static_cast<std::size_t>(cycles)) {
      run.offsets.push_back(offset.offset);
    }
  }
  if (run.offsets.size() < static_cast<std::size_t>(cycles)) throw ModelError("too few divided edges after the step");
  return run;
}

}  // namespace slarix::loop
