// Linear loop analysis and jitter
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "loop/params.hpp"

namespace slarix::loop {

// Where the loop settles at a ratio: band by the search's rule, vctrl where f = N f_ref
struct LockPoint {
  int ratio = 0;
  int band = 0;
  double vctrl = 0.0;
  double output_hz = 0.0;
  double kvco_hz_per_v = 0.0;
  double pump_up_a = 0.0;
  double pump_dn_a = 0.0;
};

LockPoint find_lock_point(const Parameters& params, int ratio);

// The same figures at a band and vctrl that you choose
LockPoint operating_point(const Parameters& params, int ratio, int band, double vctrl);

// Continuous-time loop with the sampling delay taken as exp(-s T / 2)
struct LinearLoop {
  double r = 0.0;
  double c1 = 0.0;
  double c2 = 0.0;
  double icp = 0.0;
  double kvco_hz_per_v = 0.0;
  double ratio = 0.0;
  double ref_hz = 0.0;
  double pole_hz = 0.0;  // converter pole, 0 to leave it out
  bool sampling_delay = true;

  std::complex<double> impedance(double f) const;   // filter, current to vctrl
  std::complex<double> oscillator(double f) const;  // vctrl to output phase, rad/V
  std::complex<double> open_loop(double f) const;   // L(s) around the loop
  double crossover_hz() const;
  double phase_margin_deg() const;

  // Transfer of one source kind to the output phase: |H|^2 times the density gives rad^2/Hz
  double gain_squared(NoiseKind kind, double f, const NoiseFile& noise) const;
};

LinearLoop linear_loop(const Parameters& params, const LockPoint& point);

struct JitterFigures {
  double total_s = 0.0;
  std::vector<std::pair<std::string, double>> sources_s;
};

// Integrated rms jitter of each source and in total between two offsets, single-sided densities
JitterFigures integrate_jitter(const LinearLoop& loop, const NoiseFile& noise, double low_hz, double high_hz);

// Density of a source at an offset, log-log between the file's offsets
double source_density(const NoiseFile& noise, const NoiseSource& source, double f);

}  // namespace slarix::loop
