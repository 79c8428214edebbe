// Event-driven loop simulator around the control logic
#pragma once

#include <cstdint>
#include <limits>
#include <memory>
#include <queue>
#include <vector>

#include "slarix_regs.hpp"
#include "loop/blocks.hpp"
#include "loop/params.hpp"

namespace slarix::loop {

// Faults of the analog side, placed around the unchanged logic
struct Faults {
  double kvco_scale = 1.0;        // tuning slope about vmid, 0 for a stuck converter
  double c1_scale = 1.0;          // 0.1 for C1 cut tenfold
  double ring_fast = 0.0;         // fraction by which the ring runs fast
  bool divider_short = false;     // loop divider at N - 1
  bool divider_drop = false;      // loop divider swallows one ring edge in every eighth period
  double divider_error = 0.0;     // fractional ratio error, spread as whole ring edges over the periods
  double ratio_offset = 0.0;      // fractional ratio error taken evenly in every period, as by an ideal fractional divider
  double first_edge_early = 0.0;  // seconds, at the ring's frequency, by which the first divided edge after div_en comes early
  double ref_offset = 0.0;        // fractional frequency offset of the reference
};

// Logic outputs, as read after a reference edge
struct Outputs {
  int band = 0;
  int sel = 0;
  bool cnt_sel = false;
  bool hold = false;
  bool pump_en = false;
  bool bias_en = false;
  bool osc_en = false;
  bool div_en = false;
  bool lock = false;
  bool lol = false;
  bool cal_fail = false;
  int rdata = 0;
};

enum OutputMask : unsigned {
  out_band = 1u << 0,
  out_sel = 1u << 1,
  out_cnt_sel = 1u << 2,
  out_hold = 1u << 3,
  out_pump_en = 1u << 4,
  out_bias_en = 1u << 5,
  out_osc_en = 1u << 6,
  out_div_en = 1u << 7,
  out_lock = 1u << 8,
  out_lol = 1u << 9,
  out_cal_fail = 1u << 10,
  out_rdata = 1u << 11,
  out_all = (1u << 12) - 1,
};

// Divided edge less reference edge at the PFD inputs, positive when div is late
struct EdgeOffset {
  double reference = 0.0;
  double offset = 0.0;
};

// Register addresses of the logic, from its package slarix_regs
enum Register : unsigned {
  reg_ctrl = regs::ADDR_CTRL,
  reg_ratio = regs::ADDR_RATIO,
  reg_band = regs::ADDR_BAND,
  reg_status = regs::ADDR_STATUS,
  reg_monitor_low = regs::ADDR_MONITOR_LOW,
  reg_monitor_high = regs::ADDR_MONITOR_HIGH,
};

class Loop {
 public:
  explicit Loop(const Parameters& params, const Faults& faults = {});
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // Host side: rst_n starts low, and bus actions take effect on the first reference edge at or after their time
  void release_reset(double time);
  void assert_reset(double time);
  void write_register(double time, unsigned address, unsigned value);
  void select_register(double time, unsigned address);

  // Reference: edges at or after `time` come `advance` seconds early, or stop until `restart`
  void step_reference(double time, double advance);
  void stop_reference(double time, double restart = std::numeric_limits<double>::infinity());

  // Run to a time, or until an output in the mask changes (true) or the limit is reached (false)
  void run_until(double time);
  bool run_until_change(double limit, unsigned mask = out_all);

  // Change the analog faults from the present time on, with the reference offset kept
  void set_faults(const Faults& faults);

  double time() const { return now_; }
  const Outputs& outputs() const { return logic_; }
  double reference_period() const { return ref_period_; }
  double vctrl() const { return filter_.vctrl; }
  double c1_voltage() const { return filter_.c1; }
  double ring_hz() const;
  double ring_cycles() const { return ring_state_.phase; }
  bool inwin() const { return inwin_; }
  double ring_started() const { return tail_on_; }
  bool pump_up() const { return up_; }
  bool pump_down() const { return down_; }
  const std::vector<double>& reference_edges() const { return reference_edges_; }
  const std::vector<double>& divided_edges() const { return divided_edges_; }

  // Offsets of the reference edges since the divider last started, once the pairing is decided
  std::vector<EdgeOffset> edge_offsets() const;

  // Static ring frequency of a band at a control voltage, with the faults applied
  double static_frequency(int band, double vctrl) const;

 private:
  enum class Kind { Reference, Apply, Divided, Prescaled, DetectorReset, SampleReference, SampleDivided, ResetPin };

  struct Event {
    double time;
    std::uint64_t order;
    Kind kind;
    std::uint64_t generation;
    Outputs outputs;
    bool level;
  };

  struct Later {
    bool operator()(const Event& a, const Event& b) const {
      return a.time > b.time || (a.time == b.time && a.order > b.order);
    }
  };

  struct BusAction {
    double time;
    unsigned address;
    unsigned value;
    bool write;
  };

  struct RingState {
    double frequency;  // converter output, Hz, before the start-up factors
    double phase;      // ring cycles since osc_en rose
  };

  void push(double time, Kind kind, std::uint64_t generation = 0, const Outputs& outputs = {}, bool level = false);
  bool run(double limit, unsigned mask);
  void process(const Event& event);
  void advance(double until);
  void schedule_reference();

  // Block actions
  void clock_logic(bool reference);
  void read_outputs();
  void apply(const Outputs& next);
  void on_reference_edge();
  void on_divided_edge();
  void detector_edge(bool reference);
  void on_crossing();

  // Continuous state
  double pump_current() const;
  double bias_factor(double time) const;
  double start_factor(double time) const;
  RingState ring_step(const RingState& start, const FilterState& filter, double current, double t0, double h) const;
  double crossing(const RingState& start, const RingState& end, double t0, double h, double target) const;
  double next_target() const;
  double divider_period();
  FilterValues filter_values() const;

  Parameters params_;
  Faults faults_;
  RingTable ring_;
  PumpTable pump_;
  struct Logic;
  std::unique_ptr<Logic> logic_model_;

  std::priority_queue<Event, std::vector<Event>, Later> queue_;
  std::uint64_t order_ = 0;
  double now_ = 0.0;
  unsigned changed_ = 0;
  double step_limit_ = 25e-12;

  // Host
  bool rst_n_ = false;
  std::vector<BusAction> bus_;
  unsigned address_ = 0;

  // Reference
  double ref_period_ = 0.0;
  double ref_origin_ = 0.0;
  std::uint64_t ref_index_ = 0;
  std::uint64_t ref_generation_ = 0;
  std::vector<std::pair<double, double>> ref_steps_;
  double ref_stop_ = std::numeric_limits<double>::infinity();
  double ref_restart_ = std::numeric_limits<double>::infinity();

  // Logic outputs: as read, and as acting on the blocks
  Outputs logic_;
  Outputs applied_;

  // Detector
  bool up_ = false;
  bool down_ = false;
  bool resetting_ = false;
  bool late_reference_ = false;
  bool late_divided_ = false;
  bool inwin_ = false;
  std::uint64_t detector_generation_ = 0;

  // Filter, converter and ring
  FilterState filter_;
  RingState ring_state_{0.0, 0.0};
  bool ring_on_ = false;
  double bias_on_ = std::numeric_limits<double>::infinity();
  double tail_on_ = std::numeric_limits<double>::infinity();

  // Divider and prescaler
  bool divider_running_ = false;
  bool first_divided_ = false;
  double first_advance_ = 0.0;
  double divider_target_ = 0.0;
  double prescaler_target_ = 8.0;
  int divider_periods_ = 0;
  double divider_excess_ = 0.0;
  std::uint64_t divider_generation_ = 0;
  std::uint64_t ring_generation_ = 0;
  double divider_started_ = std::numeric_limits<double>::infinity();

  std::vector<double> reference_edges_;
  std::vector<double> divided_edges_;
};

}  // namespace slarix::loop
