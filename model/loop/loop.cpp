// Event-driven loop simulator around the control logic
#include "loop/loop.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "Vslarix_ctrl.h"
#include "verilated.h"

namespace slarix::loop {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double infinity = std::numeric_limits<double>::infinity();

// The logic's outputs reach the blocks this long after the reference edge, as in the cosimulation decks
constexpr double logic_delay = 100e-12;

// A start-up settles to within 1 % of its final value in the stated time
double start_constant(double settle) { return settle / std::log(100.0); }

void check_faults(const Faults& faults) {
  if (!(faults.kvco_scale >= 0.0) || !(faults.c1_scale > 0.0) || !(faults.ring_fast > -1.0) ||
      !(faults.ref_offset > -1.0) || !(faults.first_edge_early >= 0.0) || !(std::abs(faults.divider_error) < 0.1) ||
      !(std::abs(faults.ratio_offset) < 0.1)) {
    throw ModelError("fault settings out of range");
  }
}

// First-order start-up, 0 before it begins
double settle(double since, double duration) {
  if (!(since >= 0.0)) return 0.0;
  if (duration <= 0.0) return 1.0;
  return 1.0 - std::exp(-since / start_constant(duration));
}

}  // namespace

struct Loop::Logic {
  VerilatedContext context;
  Vslarix_ctrl top{&context};
};

Loop::Loop(const Parameters& params, const Faults& faults)
    : params_(params), faults_(faults), ring_(params), pump_(params), logic_model_(std::make_unique<Logic>()) {
  check_faults(faults_);
  ref_period_ = 1.0 / (params_.ref_hz * (1.0 + faults_.ref_offset));
  ref_origin_ = 0.5 * ref_period_;
  const FilterValues filter = filter_values();
  const double filter_constant = filter.r * filter.c1 * filter.c2 / (filter.c1 + filter.c2);
  step_limit_ = std::min({100e-12, 0.2 / (2.0 * pi * params_.ring_pole_hz), 0.2 * filter_constant});
  if (params_.tail_start > 0.0) step_limit_ = std::min(step_limit_, 0.2 * start_constant(params_.tail_start));
  if (params_.bias_start > 0.0) step_limit_ = std::min(step_limit_, 0.2 * start_constant(params_.bias_start));
  filter_ = {params_.vmid, params_.vmid};

  // Reset the logic through a falling rst_n, because Verilator starts every flop at 0
  Vslarix_ctrl& top = logic_model_->top;
  top.rst_n = 1;
  top.ref_clk = 0;
  top.cntclk = 0;
  top.eval();
  top.rst_n = 0;
  top.eval();
  read_outputs();
  apply(logic_);

  schedule_reference();
}

Loop::~Loop() = default;

// The reference schedule is fixed at construction, so its offset cannot change here
void Loop::set_faults(const Faults& faults) {
  check_faults(faults);
  if (faults.ref_offset != faults_.ref_offset) throw ModelError("the reference offset cannot change in a run");
  faults_ = faults;
}

void Loop::push(double time, Kind kind, std::uint64_t generation, const Outputs& outputs, bool level) {
  queue_.push({time, order_++, kind, generation, outputs, level});
}

// Host

void Loop::release_reset(double time) {
  if (time < now_) throw ModelError("reset release lies in the past");
  push(time, Kind::ResetPin, 0, {}, true);
}

void Loop::assert_reset(double time) {
  if (time < now_) throw ModelError("reset lies in the past");
  push(time, Kind::ResetPin, 0, {}, false);
}

void Loop::write_register(double time, unsigned address, unsigned value) {
  if (address > 15 || value > 255) throw ModelError("register write out of range");
  bus_.push_back({time, address, value, true});
  std::stable_sort(bus_.begin(), bus_.end(), [](const BusAction& a, const BusAction& b) { return a.time < b.time; });
}

void Loop::select_register(double time, unsigned address) {
  if (address > 15) throw ModelError("register address out of range");
  bus_.push_back({time, address, 0, false});
  std::stable_sort(bus_.begin(), bus_.end(), [](const BusAction& a, const BusAction& b) { return a.time < b.time; });
}

// Reference

void Loop::step_reference(double time, double advance) {
  if (time < now_) throw ModelError("reference step lies in the past");
  ref_steps_.emplace_back(time, advance);
  schedule_reference();
}

void Loop::stop_reference(double time, double restart) {
  if (time < now_ || !(restart > time)) throw ModelError("reference stop must lie ahead, with its restart after it");
  ref_stop_ = time;
  ref_restart_ = restart;
  schedule_reference();
}

void Loop::schedule_reference() {
  ++ref_generation_;
  double nominal = ref_origin_ + static_cast<double>(ref_index_) * ref_period_;
  if (nominal >= ref_stop_) {
    if (!std::isfinite(ref_restart_)) return;
    ref_origin_ = ref_restart_;
    ref_index_ = 0;
    nominal = ref_restart_;
    ref_stop_ = infinity;
    ref_restart_ = infinity;
  }
  double advance = 0.0;
  for (const auto& [time, amount] : ref_steps_) {
    if (nominal >= time) advance += amount;
  }
  const double edge = nominal - advance;
  if (edge < now_) throw ModelError("a reference step moves the next edge into the past");
  push(edge, Kind::Reference, ref_generation_);
}

// Running

void Loop::run_until(double time) {
  if (time < now_) throw ModelError("run_until: the time lies in the past");
  run(time, 0);
}

bool Loop::run_until_change(double limit, unsigned mask) {
  if (limit < now_) throw ModelError("run_until_change: the limit lies in the past");
  return run(limit, mask);
}

bool Loop::run(double limit, unsigned mask) {
  while (true) {
    const double next = queue_.empty() ? infinity : queue_.top().time;
    const double target = std::min(next, limit);
    if (now_ < target) {
      advance(target);
      continue;
    }
    if (next > limit) return false;
    const Event event = queue_.top();
    queue_.pop();
    changed_ = 0;
    process(event);
    if (changed_ & mask) return true;
  }
}

void Loop::process(const Event& event) {
  switch (event.kind) {
    case Kind::Reference:
      if (event.generation == ref_generation_) on_reference_edge();
      break;
    case Kind::Apply:
      apply(event.outputs);
      break;
    case Kind::Divided:
      if (event.generation == divider_generation_) on_divided_edge();
      break;
    case Kind::Prescaled:
      if (event.generation == ring_generation_ && applied_.cnt_sel) clock_logic(false);
      break;
    case Kind::DetectorReset:
      if (event.generation == detector_generation_) {
        up_ = false;
        down_ = false;
        resetting_ = false;
      }
      break;
    case Kind::SampleReference:
      late_reference_ = up_ || down_;
      inwin_ = !(late_reference_ || late_divided_);
      break;
    case Kind::SampleDivided:
      late_divided_ = up_ || down_;
      inwin_ = !(late_reference_ || late_divided_);
      break;
    case Kind::ResetPin:
      rst_n_ = event.level;
      logic_model_->top.rst_n = rst_n_;
      logic_model_->top.eval();
      break;
  }
}

// Logic

void Loop::clock_logic(bool reference) {
  Vslarix_ctrl& top = logic_model_->top;
  top.rst_n = rst_n_;
  top.inwin = inwin_;
  top.we = 0;

  // Present one bus action on this reference edge
  if (reference && !bus_.empty() && bus_.front().time <= now_) {
    const BusAction action = bus_.front();
    bus_.erase(bus_.begin());
    address_ = action.address;
    top.we = action.write;
    top.wdata = static_cast<std::uint8_t>(action.value);
  }
  top.addr = static_cast<std::uint8_t>(address_);

  if (reference) {
    top.ref_clk = 1;
    top.eval();
    top.ref_clk = 0;
  } else {
    top.cntclk = 1;
    top.eval();
    top.cntclk = 0;
  }
  top.eval();
  top.we = 0;
  read_outputs();
}

// Read the outputs and note which changed
void Loop::read_outputs() {
  const Vslarix_ctrl& top = logic_model_->top;
  Outputs next;
  next.band = top.band;
  next.sel = top.sel;
  next.cnt_sel = top.cnt_sel;
  next.hold = top.hold;
  next.pump_en = top.pump_en;
  next.bias_en = top.bias_en;
  next.osc_en = top.osc_en;
  next.div_en = top.div_en;
  next.lock = top.lock;
  next.lol = top.lol;
  next.cal_fail = top.cal_fail;
  next.rdata = top.rdata;
  const bool differs[] = {next.band != logic_.band,       next.sel != logic_.sel,         next.cnt_sel != logic_.cnt_sel,
                          next.hold != logic_.hold,       next.pump_en != logic_.pump_en, next.bias_en != logic_.bias_en,
                          next.osc_en != logic_.osc_en,   next.div_en != logic_.div_en,   next.lock != logic_.lock,
                          next.lol != logic_.lol,         next.cal_fail != logic_.cal_fail, next.rdata != logic_.rdata};
  for (unsigned bit = 0; bit < 12; ++bit) {
    if (differs[bit]) changed_ |= 1u << bit;
  }
  logic_ = next;
}

void Loop::apply(const Outputs& next) {
  const Outputs previous = applied_;
  applied_ = next;

  // Bias and ring enables
  if (next.bias_en && !previous.bias_en) bias_on_ = now_;
  if (!next.bias_en) bias_on_ = infinity;
  if (next.osc_en && !previous.osc_en) {
    ring_on_ = true;
    ring_state_ = {static_frequency(next.band, filter_.vctrl), 0.0};
    prescaler_target_ = 8.0;
    tail_on_ = now_;
  }
  if (!next.osc_en && previous.osc_en) {
    ring_on_ = false;
    tail_on_ = infinity;
    ++ring_generation_;
  }

  // Divider, with the detector held in reset while it is held
  if (next.div_en && !previous.div_en) {
    divider_running_ = true;
    first_divided_ = true;
    divider_periods_ = 0;
    divider_excess_ = 0.0;
    divider_target_ = std::floor(ring_state_.phase + 1e-9) + params_.divider_first_count - 16 + divider_period();
    first_advance_ = faults_.first_edge_early * ring_hz();
    divider_target_ -= first_advance_;
    divider_started_ = now_;
  }
  if (!next.div_en) {
    if (previous.div_en) {
      ++divider_generation_;
      divider_started_ = infinity;
    }
    divider_running_ = false;
    up_ = false;
    down_ = false;
    resetting_ = false;
    ++detector_generation_;
  }

  // Hold ties vctrl to vmid and shorts R
  if (next.hold) filter_ = {params_.vmid, params_.vmid};
}

// Reference edge: clock the logic, then the detector

void Loop::on_reference_edge() {
  reference_edges_.push_back(now_);
  clock_logic(true);
  push(now_ + logic_delay, Kind::Apply, 0, logic_);
  detector_edge(true);
  push(now_ + params_.pfd_window, Kind::SampleReference);
  ++ref_index_;
  schedule_reference();
}

void Loop::on_divided_edge() {
  divided_edges_.push_back(now_);
  detector_edge(false);
  push(now_ + params_.pfd_window, Kind::SampleDivided);
  if (!applied_.cnt_sel) clock_logic(false);
}

// Tri-state detector: the second edge starts the reset, and both outputs stay on through it
void Loop::detector_edge(bool reference) {
  if (!applied_.div_en || resetting_) return;
  bool& own = reference ? up_ : down_;
  const bool other = reference ? down_ : up_;
  if (own) return;
  own = true;
  if (other) {
    resetting_ = true;
    push(now_ + params_.pfd_reset, Kind::DetectorReset, detector_generation_);
  }
}

// Continuous state

double Loop::static_frequency(int band, double vctrl) const {
  const double centre = ring_.frequency(band, params_.vmid);
  const double tuned = centre + faults_.kvco_scale * (ring_.frequency(band, vctrl) - centre);
  return tuned * (1.0 + faults_.ring_fast);
}

double Loop::bias_factor(double time) const { return settle(time - bias_on_, params_.bias_start); }

double Loop::start_factor(double time) const {
  return bias_factor(time) * settle(time - tail_on_, params_.tail_start);
}

double Loop::ring_hz() const { return ring_on_ ? ring_state_.frequency * start_factor(now_) : 0.0; }

FilterValues Loop::filter_values() const {
  return {params_.filter_r, params_.filter_c1 * faults_.c1_scale, params_.filter_c2};
}

double Loop::pump_current() const {
  if (!applied_.pump_en || applied_.hold || !(up_ || down_)) return 0.0;
  const double v = filter_.vctrl;
  double current = bias_factor(now_) * ((up_ ? pump_.up(v) : 0.0) - (down_ ? pump_.down(v) : 0.0));

  // The pump cannot drive vctrl past the rails
  if ((v >= params_.vdd && current > 0.0) || (v <= 0.0 && current < 0.0)) current = 0.0;
  return current;
}

// One fourth-order Runge-Kutta step of the converter pole and the ring phase, with vctrl exact
Loop::RingState Loop::ring_step(const RingState& start, const FilterState& filter, double current, double t0,
                                double h) const {
  const double pole = 2.0 * pi * params_.ring_pole_hz;
  const FilterValues values = filter_values();
  const bool held = applied_.hold;
  const auto slope = [&](double offset, const RingState& state) {
    const double v = held ? params_.vmid : advance_filter(filter, values, current, offset).vctrl;
    return RingState{pole * (static_frequency(applied_.band, v) - state.frequency),
                     start_factor(t0 + offset) * state.frequency};
  };
  const auto along = [](const RingState& state, const RingState& rate, double dt) {
    return RingState{state.frequency + dt * rate.frequency, state.phase + dt * rate.phase};
  };
  const RingState k1 = slope(0.0, start);
  const RingState k2 = slope(0.5 * h, along(start, k1, 0.5 * h));
  const RingState k3 = slope(0.5 * h, along(start, k2, 0.5 * h));
  const RingState k4 = slope(h, along(start, k3, h));
  return {start.frequency + h / 6.0 * (k1.frequency + 2.0 * k2.frequency + 2.0 * k3.frequency + k4.frequency),
          start.phase + h / 6.0 * (k1.phase + 2.0 * k2.phase + 2.0 * k3.phase + k4.phase)};
}

// Fraction of the step at which the phase reaches the target, from the cubic Hermite interpolant
double Loop::crossing(const RingState& start, const RingState& end, double t0, double h, double target) const {
  const double rate0 = start_factor(t0) * start.frequency * h;
  const double rate1 = start_factor(t0 + h) * end.frequency * h;
  const auto phase = [&](double s) {
    const double s2 = s * s;
    const double s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * start.phase + (s3 - 2 * s2 + s) * rate0 + (-2 * s3 + 3 * s2) * end.phase +
           (s3 - s2) * rate1;
  };
  double low = 0.0;
  double high = 1.0;
  for (int i = 0; i < 60; ++i) {
    const double middle = 0.5 * (low + high);
    (phase(middle) < target ? low : high) = middle;
  }
  return high;
}

double Loop::next_target() const {
  if (!ring_on_) return infinity;
  return divider_running_ ? std::min(divider_target_, prescaler_target_) : prescaler_target_;
}

void Loop::advance(double until) {
  while (now_ < until) {
    const double current = pump_current();

    // Nothing moves but the filter's own relaxation
    if (!ring_on_ && current == 0.0) {
      if (!applied_.hold) filter_ = advance_filter(filter_, filter_values(), 0.0, until - now_);
      now_ = until;
      return;
    }

    const double h = std::min(until - now_, step_limit_);
    const FilterState filter_start = filter_;
    RingState end = ring_on_ ? ring_step(ring_state_, filter_start, current, now_, h) : ring_state_;
    const double target = next_target();
    double taken = h;
    const bool crossed = end.phase >= target;
    if (crossed) {
      taken = h * crossing(ring_state_, end, now_, h, target);
      end = ring_step(ring_state_, filter_start, current, now_, taken);
    }
    if (!applied_.hold) filter_ = advance_filter(filter_start, filter_values(), current, taken);
    ring_state_ = end;
    now_ += taken;
    if (crossed) {
      on_crossing();
      return;
    }
  }
}

double Loop::divider_period() {
  const int ratio = 10 + applied_.sel;
  const double offset = ratio * faults_.ratio_offset;
  if (faults_.divider_short) return ratio - 1 + offset;
  if (faults_.divider_drop && divider_periods_ % 8 == 7) return ratio + 1 + offset;

  // Add a ring edge each time the accumulated error passes a whole edge
  divider_excess_ += ratio * faults_.divider_error;
  const double extra = std::floor(divider_excess_);
  divider_excess_ -= extra;
  return ratio + static_cast<int>(extra) + offset;
}

// The ring reached a divider or prescaler terminal count
void Loop::on_crossing() {
  const double phase = ring_state_.phase;
  if (divider_running_ && phase >= divider_target_ - 1e-6) {
    push(now_ + params_.divider_delay, Kind::Divided, divider_generation_);
    if (first_divided_) divider_target_ += first_advance_;
    first_divided_ = false;
    ++divider_periods_;
    divider_target_ += divider_period();
  }
  if (phase >= prescaler_target_ - 1e-6) {
    push(now_ + params_.divider_delay, Kind::Prescaled, ring_generation_);
    prescaler_target_ += 8.0;
  }
}

// Offsets

std::vector<EdgeOffset> Loop::edge_offsets() const {
  std::vector<EdgeOffset> result;
  if (divided_edges_.empty() || !std::isfinite(divider_started_)) return result;
  const auto first_divided = std::lower_bound(divided_edges_.begin(), divided_edges_.end(), divider_started_);
  if (first_divided == divided_edges_.end()) return result;
  const double half = 0.5 * ref_period_;
  for (const double reference : reference_edges_) {
    if (reference < *first_divided - half) continue;
    if (reference + half > now_) break;
    auto nearest = std::lower_bound(first_divided, divided_edges_.end(), reference);
    if (nearest == divided_edges_.end() ||
        (nearest != first_divided && reference - *std::prev(nearest) < *nearest - reference)) {
      nearest = std::prev(nearest);
    }
    const double offset = *nearest - reference;
    if (std::abs(offset) < half) result.push_back({reference, offset});
  }
  return result;
}

}  // namespace slarix::loop
