// Logic testbench around the loop model
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <exception>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "loop/loop.hpp"
#include "loop/params.hpp"
#include "loop/runs.hpp"

using namespace slarix::loop;

namespace {

const char* const corner_names[] = {"tt", "ss_hot", "ff_cold"};

struct Corner {
  std::string name;
  Parameters params;
};

// Status register bits
constexpr int status_lol = 0x02;
constexpr int status_monitor_done = 0x10;
constexpr int status_monitor_error = 0x20;

// Control words: enable and auto_recal, with start or monitor_start
constexpr unsigned ctrl_run = 0x05;
constexpr unsigned ctrl_start = 0x07;
constexpr unsigned ctrl_monitor = 0x0d;

void progress(const char* format, ...) {
  va_list args;
  va_start(args, format);
  std::vfprintf(stderr, format, args);
  va_end(args);
  std::fputc('\n', stderr);
  std::fflush(stderr);
}

std::string format(const char* pattern, ...) {
  char text[256];
  va_list args;
  va_start(args, pattern);
  std::vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

// Checks, cases and the figures they add up to
class Bench {
 public:
  void begin(const std::string& name) {
    ++cases;
    name_ = name;
    failed_checks_.clear();
    progress("case %s", name.c_str());
  }

  bool check(bool condition, const std::string& what) {
    progress("  %s  %s", condition ? "pass" : "FAIL", what.c_str());
    if (!condition) {
      ++failures;
      failed_checks_.push_back(what);
    }
    return condition;
  }

  void end() {
    if (failed_checks_.empty()) return;
    std::string text = name_ + ":";
    for (const std::string& what : failed_checks_) text += " [" + what + "]";
    misses.push_back(text);
  }

  // Run a case body, counting a model error as a failed check
  void run(const std::string& name, const std::function<void()>& body) {
    begin(name);
    try {
      body();
    } catch (const std::exception& error) {
      check(false, std::string("model error: ") + error.what());
    }
    end();
  }

  int cases = 0;
  int failures = 0;
  int cal_fail_flagged = 0;
  int monitor_missed = 0;
  int monitor_false = 0;
  std::vector<std::string> misses;

 private:
  std::string name_;
  std::vector<std::string> failed_checks_;
};

// Bus and time in reference cycles

void cycles(Loop& model, double count) { model.run_until(model.time() + count * model.reference_period()); }

void write(Loop& model, unsigned address, unsigned value) {
  model.write_register(model.time(), address, value);
  cycles(model, 1);
}

// Lock, loss of lock, cal_fail and closings seen over a stretch of a run
struct Watch {
  bool locked = false;
  bool lol = false;
  bool cal_fail = false;
  int closings = 0;
  int unlocks = 0;
  double release = 0.0;
  double lock_time = -1.0;
  double lol_time = -1.0;
  double cal_fail_time = -1.0;
};

enum Stop : unsigned { stop_none = 0, stop_lock = 1, stop_cal_fail = 2, stop_lol = 4 };

void watch(Loop& model, double until, Watch& seen, unsigned stop = stop_none) {
  Outputs before = model.outputs();
  while (model.time() < until) {
    if (!model.run_until_change(until, out_lock | out_lol | out_cal_fail | out_pump_en)) break;
    const Outputs& now = model.outputs();
    if (now.pump_en && !before.pump_en) ++seen.closings;
    if (!now.lock && before.lock) ++seen.unlocks;
    if (now.lock && !before.lock && !seen.locked) {
      seen.locked = true;
      seen.lock_time = model.time();
    }
    if (now.lol && !before.lol && !seen.lol) {
      seen.lol = true;
      seen.lol_time = model.time();
    }
    if (now.cal_fail && !before.cal_fail && !seen.cal_fail) {
      seen.cal_fail = true;
      seen.cal_fail_time = model.time();
    }
    before = now;
    if (((stop & stop_lock) && now.lock) || ((stop & stop_cal_fail) && now.cal_fail) || ((stop & stop_lol) && now.lol)) {
      break;
    }
  }
}

// The search leaves a band that counts slow below one that counts fast, each count within one edge
bool band_in_rule(const Loop& model, const Parameters& params, int band, double target) {
  const bool below = model.static_frequency(band, params.vmid) <= target * 65.0 / 64.0;
  const bool above = band == band_count - 1 || model.static_frequency(band + 1, params.vmid) >= target;
  return below && above;
}

// Ring frequency that the locked divider asks for
double target_hz(const Loop& model, int ratio, const Faults& faults = {}) {
  return ratio * (1.0 + faults.ratio_offset) / model.reference_period();
}

struct Settling {
  bool settled = false;
  double offset = 0.0;
  double drift = 0.0;
};

// Two successive 10-cycle means of the edge offset within 10 ps
Settling settle(Loop& model, int limit) {
  Settling result;
  for (int cycle = 0; cycle < limit; ++cycle) {
    cycles(model, 1);
    const std::vector<EdgeOffset> offsets = model.edge_offsets();
    if (offsets.size() < 20) continue;
    double later = 0.0;
    double earlier = 0.0;
    for (std::size_t i = 0; i < 10; ++i) {
      later += offsets[offsets.size() - 1 - i].offset / 10.0;
      earlier += offsets[offsets.size() - 11 - i].offset / 10.0;
    }
    if (std::abs(later - earlier) <= 10e-12) {
      result = {true, later, later - earlier};
      return result;
    }
  }
  return result;
}

// Release reset, write the ratio and run to lock or cal_fail
Watch lock_from_reset(Loop& model, int ratio, double limit = 40e-6, std::optional<int> band = std::nullopt) {
  Watch seen;
  seen.release = start_from_reset(model, {ratio, band});
  watch(model, seen.release + limit, seen, stop_lock | stop_cal_fail);
  return seen;
}

// Run to the next loop closing and return the reference edge on which div_en rose
double run_to_closing(Loop& model, double limit) {
  double divider_start = -1.0;
  bool divider_on = model.outputs().div_en;
  while (model.run_until_change(limit, out_div_en | out_pump_en)) {
    const Outputs& now = model.outputs();
    if (now.div_en && !divider_on) divider_start = model.time();
    divider_on = now.div_en;
    if (now.pump_en) return divider_start;
  }
  throw ModelError("the loop did not close");
}

// First divided edge after a divider start, less its nearest reference edge
double first_edge_offset(const Loop& model, double divider_start) {
  const std::vector<double>& divided = model.divided_edges();
  const auto first = std::lower_bound(divided.begin(), divided.end(), divider_start);
  if (first == divided.end()) throw ModelError("no divided edge after the divider started");
  double best = 1.0;
  for (const double reference : model.reference_edges()) {
    if (std::abs(*first - reference) < std::abs(best)) best = *first - reference;
  }
  return best;
}

// Lock claimed, band by the rule, offset settled and lock held, with lol clear or, after a loss, still set
void check_locked(Bench& bench, Loop& model, const Corner& corner, const Watch& seen, double target,
                  bool lol_sticky = false) {
  const Parameters& params = corner.params;
  bench.check(seen.locked, "lock claimed");
  bench.check(!seen.cal_fail, "no cal_fail");
  if (!seen.locked) return;
  const int band = model.outputs().band;
  bench.check(band_in_rule(model, params, band, target),
              format("band %d by the search rule (%.1f and %.1f MHz at vmid around %.1f MHz)", band,
                     model.static_frequency(band, params.vmid) * 1e-6,
                     band + 1 < band_count ? model.static_frequency(band + 1, params.vmid) * 1e-6 : 0.0, target * 1e-6));
  const Settling settled = settle(model, 400);
  bench.check(settled.settled, format("edge offset settled (%.1f ps, drift %.2f ps)", settled.offset * 1e12,
                                      settled.drift * 1e12));
  Watch after;
  watch(model, model.time() + 200 * model.reference_period(), after);
  bench.check(after.unlocks == 0 && model.outputs().lock, "lock held 200 cycles");
  bench.check(model.outputs().lol == lol_sticky, lol_sticky ? "lol stays set" : "no lol");
  bench.check(std::abs(model.ring_hz() / target - 1.0) < 1e-3,
              format("ring at %.2f MHz for %.2f MHz", model.ring_hz() * 1e-6, target * 1e-6));
  progress("  vctrl %.3f V", model.vctrl());
}

// cal_fail set, lock never claimed and the loop left open
void check_cal_fail(Bench& bench, Loop& model, Watch& seen, double limit) {
  watch(model, limit, seen, stop_cal_fail);
  bench.check(seen.cal_fail, "cal_fail set");
  watch(model, model.time() + 1000 * model.reference_period(), seen);
  bench.check(!seen.locked, "lock never claimed");
  bench.check(model.outputs().hold && !model.outputs().pump_en, "loop left open");
  if (seen.cal_fail && !seen.locked) ++bench.cal_fail_flagged;
}

// Make the ring, at its own band, `error` fast at the rail that the loop will drive vctrl to
Faults ring_past_rail(const Loop& model, const Parameters& params, double target, double error) {
  const int band = model.outputs().band;
  const double rail = error > 0.0 ? 0.0 : params.vdd;
  Faults faults;
  faults.ring_fast = (1.0 + error) * target / model.static_frequency(band, rail) - 1.0;
  return faults;
}

// After a loss of lock: a new search, and lock again where the changed ring still reaches the target
void check_relock(Bench& bench, Loop& model, const Corner& corner, Watch& again, double target) {
  const Parameters& params = corner.params;
  bench.check(again.closings >= 1 || again.cal_fail, "sequence restarted with a new search");
  if (model.static_frequency(band_count - 1, params.vmid) >= target && model.static_frequency(0, params.vmid) <= target) {
    check_locked(bench, model, corner, again, target, true);
    return;
  }
  progress("  the changed ring no longer brackets the target at vmid");
  check_cal_fail(bench, model, again, model.time() + 80e-6);
}

struct MonitorRun {
  bool done = false;
  bool flagged = false;
  int error = 0;
  Watch seen;
};

// Start the monitor with auto_recal on and read STATUS until it is done
MonitorRun run_monitor(Loop& model, const std::function<void(Loop&)>& during = {}) {
  MonitorRun run;
  const double period = model.reference_period();
  model.write_register(model.time(), reg_ctrl, ctrl_monitor);
  model.select_register(model.time(), reg_status);
  cycles(model, 4);
  const double limit = model.time() + 4400 * period;
  bool disturbed = false;
  while (model.time() < limit) {
    watch(model, model.time() + 16 * period, run.seen);
    if (during && !disturbed && model.time() > limit - 3400 * period) {
      during(model);
      disturbed = true;
    }
    if (model.outputs().rdata & status_monitor_done) break;
  }
  const int status = model.outputs().rdata;
  run.done = status & status_monitor_done;
  run.flagged = status & status_monitor_error;
  const int low = read_register(model, reg_monitor_low);
  const int high = read_register(model, reg_monitor_high);
  run.error = static_cast<std::int16_t>((high << 8) | low);
  return run;
}

// Cases at every ratio

void lock_case(Bench& bench, const Corner& corner, int ratio) {
  Loop model(corner.params);
  const Watch seen = lock_from_reset(model, ratio);
  if (seen.locked) progress("  lock %.2f us after reset release", (seen.lock_time - seen.release) * 1e6);
  check_locked(bench, model, corner, seen, target_hz(model, ratio));
}

// Calibration that can't succeed

void beyond_range_case(Bench& bench, const Corner& corner, bool above) {
  const Parameters& params = corner.params;
  const Loop probe(params);
  const int ratio = above ? 16 : 10;
  Faults faults;
  if (above) {
    faults.ref_offset = 1.1 * probe.static_frequency(band_count - 1, params.vdd) / (ratio * params.ref_hz) - 1.0;
  } else {
    faults.ref_offset = 0.9 * probe.static_frequency(0, 0.0) / (ratio * params.ref_hz) - 1.0;
  }
  Loop model(params, faults);
  progress("  reference %.2f MHz, target %.1f MHz, ring from %.1f to %.1f MHz", 1e-6 / model.reference_period(),
           target_hz(model, ratio) * 1e-6, probe.static_frequency(0, 0.0) * 1e-6,
           probe.static_frequency(band_count - 1, params.vdd) * 1e-6);
  const double release = start_from_reset(model, {ratio, std::nullopt});
  Watch seen;
  check_cal_fail(bench, model, seen, release + 80e-6);
  bench.check(model.outputs().band == (above ? band_count - 1 : 0), format("search ends at band %d", model.outputs().band));
}

// Shape the ring so that band `band` sits at `position` of the target at vmid
Faults place_band(const Parameters& params, int band, double target, double position) {
  const Loop probe(params);
  Faults faults;
  faults.ring_fast = position * target / probe.static_frequency(band, params.vmid) - 1.0;
  return faults;
}

void end_band_case(Bench& bench, const Corner& corner, int band, int ratio, double position) {
  const Parameters& params = corner.params;
  const double target = ratio * params.ref_hz;
  Loop model(params, place_band(params, band, target, position));
  progress("  band %d at %.1f MHz at vmid for a target of %.1f MHz", band, model.static_frequency(band, params.vmid) * 1e-6,
           target * 1e-6);
  if (position < 1.0 && band == 0) {
    const Watch seen = lock_from_reset(model, ratio);
    check_locked(bench, model, corner, seen, target);
    return;
  }
  const double release = start_from_reset(model, {ratio, std::nullopt});
  Watch seen;
  check_cal_fail(bench, model, seen, release + 80e-6);
  bench.check(model.outputs().band == band, format("search ends at band %d", model.outputs().band));
}

void stuck_tuning_case(Bench& bench, const Corner& corner) {
  Faults faults;
  faults.kvco_scale = 0.0;
  Loop model(corner.params, faults);
  const double release = start_from_reset(model, {16, std::nullopt});
  Watch seen;
  check_cal_fail(bench, model, seen, release + 80e-6);
  bench.check(seen.closings == 2, format("cal_fail after %d closings, want 2", seen.closings));
  if (seen.cal_fail) progress("  cal_fail %.2f us after reset release", (seen.cal_fail_time - release) * 1e6);
}

// A ringing loop may claim lock only where it holds
void ringing_case(Bench& bench, const Corner& corner) {
  Faults faults;
  faults.c1_scale = 0.1;
  Loop model(corner.params, faults);
  const double release = start_from_reset(model, {16, std::nullopt});
  Watch seen;
  watch(model, release + 80e-6, seen, stop_lock | stop_cal_fail);
  if (seen.locked) {
    progress("  lock claimed %.2f us after reset release", (seen.lock_time - release) * 1e6);
    Watch after;
    watch(model, model.time() + 2000 * model.reference_period(), after);
    bench.check(!after.lol && model.outputs().lock, "claimed lock holds 2000 cycles with no lol");
    const Settling settled = settle(model, 400);
    bench.check(settled.settled, format("edge offset settled (%.1f ps)", settled.offset * 1e12));
    return;
  }
  progress("  no lock claimed, closings %d", seen.closings);
  bench.check(seen.cal_fail, "cal_fail set");
  bench.check(seen.closings == 2, format("cal_fail after %d closings, want 2", seen.closings));
  watch(model, model.time() + 1000 * model.reference_period(), seen);
  bench.check(!seen.locked, "lock never claimed");
}

// Loss of lock with the ring past a rail, then recalibration
void rail_case(Bench& bench, const Corner& corner, double error) {
  const Parameters& params = corner.params;
  Loop model(params);
  const Watch seen = lock_from_reset(model, 16);
  if (!bench.check(seen.locked, "lock claimed before the fault")) return;
  cycles(model, 100);
  const double period = model.reference_period();
  const Faults faults = ring_past_rail(model, params, target_hz(model, 16), error);
  model.set_faults(faults);
  const double change = model.time();
  Watch after;
  watch(model, change + 16.5 * period, after, stop_lol);
  const double late = after.lol ? (after.lol_time - change) / period : -1.0;
  bench.check(after.lol && late <= 16.5, format("lol %.0f cycles after the change, at most 16", late));
  Watch again;
  watch(model, model.time() + 60e-6, again, stop_lock | stop_cal_fail);
  progress("  ring %+.1f %% at every voltage", faults.ring_fast * 100);
  check_relock(bench, model, corner, again, target_hz(model, 16));
}

// A ring 2 % fast with the converter stuck, so vctrl runs into the rail to no effect
void stuck_fast_case(Bench& bench, const Corner& corner) {
  const Parameters& params = corner.params;
  Loop model(params);
  const Watch seen = lock_from_reset(model, 16);
  if (!bench.check(seen.locked, "lock claimed before the fault")) return;
  cycles(model, 100);
  const double period = model.reference_period();
  const double target = target_hz(model, 16);
  Faults faults;
  faults.kvco_scale = 0.0;
  faults.ring_fast = 1.02 * target / model.static_frequency(model.outputs().band, params.vmid) - 1.0;
  model.set_faults(faults);
  const double change = model.time();
  Watch after;
  watch(model, change + 16.5 * period, after, stop_lol);
  const double late = after.lol ? (after.lol_time - change) / period : -1.0;
  bench.check(after.lol && late <= 16.5, format("lol %.0f cycles after the change, at most 16", late));
  progress("  ring at %.2f MHz, vctrl %.3f V at the loss", model.ring_hz() * 1e-6, model.vctrl());
  Watch again;
  watch(model, model.time() + 2 * period, again);
  bench.check(model.outputs().hold && !model.outputs().pump_en, "sequence restarts on the loss");
  check_cal_fail(bench, model, again, model.time() + 80e-6);
  bench.check(again.closings == 2, format("cal_fail after %d closings, want 2", again.closings));
}

// First divided edge ahead of the reference at closing
void early_edge_case(Bench& bench, const Corner& corner, double lead) {
  const Parameters& params = corner.params;
  double lag = 0.0;
  {
    Loop clean(params);
    start_from_reset(clean, {16, std::nullopt});
    const double start = run_to_closing(clean, 40e-6);
    cycles(clean, 2);
    lag = first_edge_offset(clean, start);
  }
  Faults faults;
  faults.first_edge_early = std::max(0.0, lag + lead);
  Loop model(params, faults);
  const double release = start_from_reset(model, {16, std::nullopt});
  const double start = run_to_closing(model, release + 40e-6);
  cycles(model, 2);
  const double first = first_edge_offset(model, start);
  progress("  first divided edge %.2f ns from its reference edge (%.2f ns without the fault)", first * 1e9, lag * 1e9);
  bench.check(first <= -0.9 * lead, format("first divided edge %.2f ns ahead", -first * 1e9));
  Watch seen;
  watch(model, release + 40e-6, seen, stop_lock | stop_cal_fail);
  check_locked(bench, model, corner, seen, target_hz(model, 16));

  // Pair divided and reference edges by count from the closing, so that a slip leaves a whole period
  const double period = model.reference_period();
  const std::vector<double>& divided = model.divided_edges();
  const std::vector<double>& references = model.reference_edges();
  const auto d = std::lower_bound(divided.begin(), divided.end(), start);
  const auto r = std::lower_bound(references.begin(), references.end(), *d - 0.5 * period);
  const std::size_t count = std::min(divided.end() - d, references.end() - r);
  double largest = 0.0;
  double last = 0.0;
  for (std::size_t i = 0; i < count; ++i) {
    last = d[i] - r[i];
    largest = std::max(largest, std::abs(last));
  }
  bench.check(count > 100 && std::abs(last) < 0.5 * period,
              format("no cycle slip over %zu cycles (last offset %.1f ps, largest %.2f ns)", count, last * 1e12,
                     largest * 1e9));
}

// Mode changes

void ratio_write_case(Bench& bench, const Corner& corner) {
  Loop model(corner.params);
  const Watch seen = lock_from_reset(model, 16);
  if (!bench.check(seen.locked, "lock claimed at N = 16")) return;
  cycles(model, 100);
  write(model, reg_ratio, 0);
  cycles(model, 3);
  bench.check(model.outputs().hold && !model.outputs().lock && !model.outputs().pump_en, "RATIO write restarts the sequence");
  Watch again;
  watch(model, model.time() + 40e-6, again, stop_lock | stop_cal_fail);
  check_locked(bench, model, corner, again, target_hz(model, 10));
  bench.check(read_register(model, reg_ratio) == 0, "RATIO reads back 0");
  bench.check(!(read_register(model, reg_status) & status_lol), "no lol from the restart");
}

void reset_in_search_case(Bench& bench, const Corner& corner) {
  Loop model(corner.params);
  const double period = model.reference_period();
  const double release = start_from_reset(model, {16, std::nullopt});
  model.run_until(release + 200 * period);
  const Outputs during = model.outputs();
  bench.check(during.osc_en && during.hold && !during.pump_en, "search running when reset is asserted");
  model.assert_reset(model.time());
  cycles(model, 3);
  const Outputs held = model.outputs();
  bench.check(held.hold && !held.bias_en && !held.osc_en && !held.div_en && !held.pump_en && !held.cnt_sel,
              "reset turns the blocks off with hold asserted");
  bench.check(held.band == 16 && held.sel == 6 && !held.lock && !held.lol && !held.cal_fail,
              "reset restores band 16, N = 16 and a clear STATUS");
  const Watch seen = lock_from_reset(model, 13);
  check_locked(bench, model, corner, seen, target_hz(model, 13));
}

void start_bit_case(Bench& bench, const Corner& corner) {
  Loop model(corner.params);
  const Watch seen = lock_from_reset(model, 14);
  if (!bench.check(seen.locked, "lock claimed at N = 14")) return;
  cycles(model, 100);
  write(model, reg_ctrl, ctrl_start);
  cycles(model, 3);
  bench.check(model.outputs().hold && !model.outputs().lock && !model.outputs().pump_en, "start bit restarts the sequence");
  bench.check(read_register(model, reg_ctrl) == ctrl_run, "CTRL reads back with start clear");
  Watch again;
  watch(model, model.time() + 40e-6, again, stop_lock | stop_cal_fail);
  check_locked(bench, model, corner, again, target_hz(model, 14));
  bench.check(!(read_register(model, reg_status) & status_lol), "no lol from the restart");
}

// Band that the search leaves at N = 16
int searched_band(const Parameters& params) {
  Loop model(params);
  const Watch seen = lock_from_reset(model, 16);
  if (!seen.locked) throw ModelError("no lock at N = 16 to take the band from");
  return model.outputs().band;
}

void override_case(Bench& bench, const Corner& corner) {
  const int band = searched_band(corner.params);
  Loop model(corner.params);
  const double period = model.reference_period();
  const double release = start_from_reset(model, {16, band});
  const double closed = run_to_closing(model, release + 40e-6);
  const double cycles_to_close = (closed - release) / period;
  bench.check(cycles_to_close < 80, format("override closes %.0f cycles after release, without a search", cycles_to_close));
  bench.check(model.outputs().band == band, format("closes at the written band %d", band));
  Watch seen;
  watch(model, release + 40e-6, seen, stop_lock | stop_cal_fail);
  check_locked(bench, model, corner, seen, target_hz(model, 16));
  bench.check(read_register(model, reg_band) == (0x80 | band), "BAND reads override and band");
}

// A written band that the loop cannot tune to the target
void override_out_of_reach_case(Bench& bench, const Corner& corner) {
  const Parameters& params = corner.params;
  const int searched = searched_band(params);
  Loop model(params);
  const double target = target_hz(model, 16);
  int band = -1;
  for (int word = searched + 1; word < band_count && band < 0; ++word) {
    if (model.static_frequency(word, 0.0) > 1.02 * target) band = word;
  }
  for (int word = searched - 1; word >= 0 && band < 0; --word) {
    if (model.static_frequency(word, params.vdd) < 0.98 * target) band = word;
  }
  if (!bench.check(band >= 0, "a band out of reach of the target exists")) return;
  progress("  band %d from %.1f to %.1f MHz for %.1f MHz", band, model.static_frequency(band, 0.0) * 1e-6,
           model.static_frequency(band, params.vdd) * 1e-6, target * 1e-6);
  const double release = start_from_reset(model, {16, band});
  Watch seen;
  check_cal_fail(bench, model, seen, release + 80e-6);
  bench.check(seen.closings == 2, format("cal_fail after %d closings, want 2", seen.closings));
}

void reference_stop_case(Bench& bench, const Corner& corner) {
  Loop model(corner.params);
  const Watch seen = lock_from_reset(model, 16);
  if (!bench.check(seen.locked, "lock claimed before the stop")) return;
  cycles(model, 100);
  const double stop = model.time() + 0.5 * model.reference_period();
  model.stop_reference(stop, stop + 2e-6);
  Watch after;
  watch(model, stop + 2e-6 + 40e-6, after, stop_lol);
  bench.check(after.lol, "lock lost after the reference returns");
  Watch again;
  watch(model, model.time() + 40e-6, again, stop_lock | stop_cal_fail);
  check_locked(bench, model, corner, again, target_hz(model, 16), true);
}

// Monitor

// A fault of 0.5 % or more may keep the loop from locking, and the monitor must then flag it outside lock
void monitor_case(Bench& bench, const Corner& corner, int ratio, const Faults& faults, double error) {
  Loop model(corner.params, faults);
  const bool want_flag = std::abs(error) >= 0.005;
  const Watch seen = lock_from_reset(model, ratio);
  const bool locked = seen.locked && !seen.cal_fail;
  if (want_flag && !locked) {
    progress("  no lock claimed, so the monitor starts outside lock");
  } else if (!bench.check(locked, "lock claimed before the monitor")) {
    return;
  }
  cycles(model, 200);
  const MonitorRun run = run_monitor(model);
  const double expected = 512.0 * ratio * error;
  progress("  error %d counts (expected %.1f), flag %d", run.error, expected, run.flagged);
  bench.check(run.done, "monitor done");
  bench.check(run.flagged == want_flag, want_flag ? "error flagged" : "no flag");
  if (locked) {
    bench.check(std::abs(run.error - expected) < 1.5, "count error within one count of 512 N times the error");
    bench.check(!run.seen.lol && run.seen.closings == 0 && model.outputs().lock && !model.outputs().cnt_sel,
                "lock held through the run with the counter back on divclk");
  }
  if (want_flag && !run.flagged) ++bench.monitor_missed;
  if (std::abs(error) <= 0.003 && run.flagged) ++bench.monitor_false;
}

void monitor_loss_case(Bench& bench, const Corner& corner) {
  const Parameters& params = corner.params;
  Loop model(params);
  const Watch seen = lock_from_reset(model, 16);
  if (!bench.check(seen.locked, "lock claimed before the monitor")) return;
  cycles(model, 200);
  const double target = target_hz(model, 16);
  const MonitorRun run = run_monitor(model, [&](Loop& running) { running.set_faults(ring_past_rail(running, params, target, 0.02)); });
  bench.check(run.seen.lol, "lock lost during the run");
  bench.check(run.done && run.flagged, "monitor ends with monitor_error");
  bench.check(!model.outputs().cnt_sel, "counter back on divclk");
  Watch again;
  watch(model, model.time() + 60e-6, again, stop_lock | stop_cal_fail);
  check_relock(bench, model, corner, again, target);
  cycles(model, 200);
  const MonitorRun clean = run_monitor(model);
  progress("  second run: error %d counts, flag %d", clean.error, clean.flagged);
  bench.check(clean.done && !clean.flagged && std::abs(clean.error) <= 1, "next run after the relock is clean");
}

void corner_cases(Bench& bench, const Corner& corner) {
  const std::string prefix = corner.name + " ";
  const auto run = [&](const std::string& name, const std::function<void()>& body) { bench.run(prefix + name, body); };

  for (int ratio = 10; ratio <= 16; ++ratio) {
    run(format("N %d from reset", ratio), [&] { lock_case(bench, corner, ratio); });
  }

  run("target above the ring's range", [&] { beyond_range_case(bench, corner, true); });
  run("target below the ring's range", [&] { beyond_range_case(bench, corner, false); });
  run("band 0 1 % below target", [&] { end_band_case(bench, corner, 0, 10, 0.99); });
  run("band 0 20 % above target", [&] { end_band_case(bench, corner, 0, 10, 1.2); });
  run("band 31 20 % below target", [&] { end_band_case(bench, corner, band_count - 1, 16, 0.8); });
  run("Kvco 0", [&] { stuck_tuning_case(bench, corner); });
  run("C1 cut tenfold", [&] { ringing_case(bench, corner); });
  run("ring 2 % fast at the low rail", [&] { rail_case(bench, corner, 0.02); });
  run("ring 2 % slow at the high rail", [&] { rail_case(bench, corner, -0.02); });
  run("ring 2 % fast with the converter stuck", [&] { stuck_fast_case(bench, corner); });
  run("first divided edge 2 ns ahead at closing", [&] { early_edge_case(bench, corner, 2e-9); });

  run("RATIO written in lock", [&] { ratio_write_case(bench, corner); });
  run("reset during the search", [&] { reset_in_search_case(bench, corner); });
  run("start bit while tracking", [&] { start_bit_case(bench, corner); });
  run("BAND override", [&] { override_case(bench, corner); });
  run("BAND override out of reach", [&] { override_out_of_reach_case(bench, corner); });
  run("reference stops for 2 us", [&] { reference_stop_case(bench, corner); });

  for (const int ratio : {16, 10}) {
    for (const double error : {0.005, -0.005, 0.003, -0.003}) {
      Faults faults;
      faults.ratio_offset = error;
      run(format("monitor N %d, output %+.1f %%", ratio, error * 100), [&] { monitor_case(bench, corner, ratio, faults, error); });
    }
  }
  run("monitor in clean lock, auto_recal on", [&] { monitor_case(bench, corner, 16, {}, 0.0); });
  {
    Faults faults;
    faults.divider_short = true;
    run("monitor, divider at N - 1", [&] { monitor_case(bench, corner, 16, faults, -1.0 / 16.0); });
  }
  {
    Faults faults;
    faults.divider_drop = true;
    run("monitor, divider dropping one edge in eight", [&] { monitor_case(bench, corner, 16, faults, 1.0 / 128.0); });
  }
  run("monitor with loss of lock mid-run", [&] { monitor_loss_case(bench, corner); });
}

double cpu_seconds() {
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
}

int usage() {
  std::fprintf(stderr, "usage: slarix-logic-bench [--params-dir DIR]\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::string folder = "tests/cases/logic";
  for (int i = 1; i < argc; ++i) {
    if (std::strcmp(argv[i], "--params-dir") == 0 && i + 1 < argc) {
      folder = argv[++i];
    } else {
      return usage();
    }
  }

  // Read every corner set, and stop without figures when one is missing or broken
  std::vector<Corner> corners;
  for (const char* name : corner_names) {
    const std::string path = folder + "/params_" + name + ".txt";
    try {
      Corner corner{name, read_parameters(path)};
      if (corner.params.corner != name) throw ModelError(path + " is for corner " + corner.params.corner);
      corners.push_back(std::move(corner));
    } catch (const std::exception& error) {
      std::fprintf(stderr, "slarix-logic-bench: %s\n", error.what());
      return 1;
    }
    progress("slarix-logic-bench: read %s", path.c_str());
  }

  Bench bench;
  for (const Corner& corner : corners) corner_cases(bench, corner);

  progress("slarix-logic-bench: %d cases, %d failed checks, %zu listed misses", bench.cases, bench.failures,
           bench.misses.size());
  for (const std::string& miss : bench.misses) progress("miss %s", miss.c_str());

  std::printf("cases = %d\n", bench.cases);
  std::printf("failures = %d\n", bench.failures);
  std::printf("cal_fail_flagged = %d\n", bench.cal_fail_flagged);
  std::printf("monitor_missed = %d\n", bench.monitor_missed);
  std::printf("monitor_false = %d\n", bench.monitor_false);
  std::printf("cpu_s = %.1f\n", cpu_seconds());
  return 0;
}
