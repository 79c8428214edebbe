// Linear loop analysis and jitter
#include "loop/linear.hpp"

#include <algorithm>
#include <cmath>

#include "loop/blocks.hpp"

namespace slarix::loop {

namespace {

constexpr double pi = 3.14159265358979323846;
const std::complex<double> j(0.0, 1.0);

}  // namespace

LockPoint find_lock_point(const Parameters& params, int ratio) {
  if (ratio < 10 || ratio > 16) throw ModelError("the ratio must lie from 10 to 16");
  const RingTable ring(params);
  const double target = ratio * params.ref_hz;

  // Take the highest band that does not count fast at vmid
  int band = -1;
  for (int word = band_count - 1; word >= 0; --word) {
    if (ring.frequency(word, params.vmid) <= target) {
      band = word;
      break;
    }
  }
  if (band < 0) throw ModelError("band 0 runs fast at vmid for N = " + std::to_string(ratio) + ", so the search fails");
  if (band == band_count - 1) {
    throw ModelError("band 31 runs slow at vmid for N = " + std::to_string(ratio) + ", so the search fails");
  }

  // Solve f(band, vctrl) = N f_ref inside the control window
  double low = params.vctrl_min;
  double high = params.vctrl_max;
  if ((ring.frequency(band, low) - target) * (ring.frequency(band, high) - target) > 0.0) {
    throw ModelError("band " + std::to_string(band) + " cannot reach " + std::to_string(target / 1e6) +
                     " MHz inside the control window");
  }
  const bool rising = ring.frequency(band, high) > ring.frequency(band, low);
  for (int i = 0; i < 200; ++i) {
    const double middle = 0.5 * (low + high);
    ((ring.frequency(band, middle) < target) == rising ? low : high) = middle;
  }

  return operating_point(params, ratio, band, 0.5 * (low + high));
}

LockPoint operating_point(const Parameters& params, int ratio, int band, double vctrl) {
  if (ratio < 10 || ratio > 16) throw ModelError("the ratio must lie from 10 to 16");
  if (band < 0 || band >= band_count) throw ModelError("the band must lie from 0 to 31");
  const RingTable ring(params);
  const PumpTable pump(params);
  LockPoint point;
  point.ratio = ratio;
  point.band = band;
  point.vctrl = vctrl;
  point.output_hz = ring.frequency(band, vctrl);
  point.kvco_hz_per_v = ring.slope(band, vctrl);
  point.pump_up_a = pump.up(vctrl);
  point.pump_dn_a = pump.down(vctrl);
  return point;
}

LinearLoop linear_loop(const Parameters& params, const LockPoint& point) {
  LinearLoop loop;
  loop.r = params.filter_r;
  loop.c1 = params.filter_c1;
  loop.c2 = params.filter_c2;
  loop.icp = 0.5 * (point.pump_up_a + point.pump_dn_a);
  loop.kvco_hz_per_v = point.kvco_hz_per_v;
  loop.ratio = point.ratio;
  loop.ref_hz = params.ref_hz;
  loop.pole_hz = params.ring_pole_hz;
  return loop;
}

std::complex<double> LinearLoop::impedance(double f) const {
  const std::complex<double> s = j * 2.0 * pi * f;
  return (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * c1 * c2 / (c1 + c2)));
}

std::complex<double> LinearLoop::oscillator(double f) const {
  const std::complex<double> s = j * 2.0 * pi * f;
  std::complex<double> gain = 2.0 * pi * kvco_hz_per_v / s;
  if (pole_hz > 0.0) gain /= 1.0 + s / (2.0 * pi * pole_hz);
  return gain;
}

std::complex<double> LinearLoop::open_loop(double f) const {
  const std::complex<double> s = j * 2.0 * pi * f;
  std::complex<double> gain = icp / (2.0 * pi) * impedance(f) * oscillator(f) / ratio;
  if (sampling_delay) gain *= std::exp(-s / (2.0 * ref_hz));
  return gain;
}

double LinearLoop::crossover_hz() const {
  if (!(icp > 0.0) || !(kvco_hz_per_v > 0.0)) throw ModelError("the loop has no gain (Icp or Kvco is zero)");
  double low = 1.0;
  double high = 1e12;
  if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0) {
    throw ModelError("no crossover between 1 Hz and 1 THz");
  }
  for (int i = 0; i < 200; ++i) {
    const double middle = std::sqrt(low * high);
    (std::abs(open_loop(middle)) > 1.0 ? low : high) = middle;
  }
  return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const {
  const double f = crossover_hz();

  // Unwrap the phase: two integrators, the zero, the poles and the delay
  const double zero = std::atan(2.0 * pi * f * r * c1);
  const double third = std::atan(2.0 * pi * f * r * c1 * c2 / (c1 + c2));
  const double converter = pole_hz > 0.0 ? std::atan(f / pole_hz) : 0.0;
  const double delay = sampling_delay ? pi * f / ref_hz : 0.0;
  const double phase = -pi + zero - third - converter - delay;
  return 180.0 + phase * 180.0 / pi;
}

double LinearLoop::gain_squared(NoiseKind kind, double f, const NoiseFile& noise) const {
  const std::complex<double> loop = open_loop(f);
  const std::complex<double> high_pass = 1.0 / (1.0 + loop);
  const double output_hz = ratio * ref_hz;
  const double w = 2.0 * pi * f;
  switch (kind) {
    case NoiseKind::OutputPhase:
      return std::norm(high_pass);
    case NoiseKind::TailCurrent:
      return std::norm(high_pass) * std::pow(noise.tail_gain_hz_per_a / f, 2);
    case NoiseKind::NodeCurrent:
      return std::norm(high_pass) * std::pow(noise.ring_isf_rms / (noise.ring_qmax * w), 2);
    case NoiseKind::PumpCurrent:
      return std::norm(impedance(f) * oscillator(f) * high_pass);
    case NoiseKind::FilterVoltage: {
      const std::complex<double> s = j * w;
      const std::complex<double> divider = c1 / (s * r * c1 * c2 + c1 + c2);
      return std::norm(divider * oscillator(f) * high_pass);
    }
    case NoiseKind::InputTime:
      return std::norm(2.0 * pi * output_hz * loop * high_pass);
    case NoiseKind::OutputTime:
      return std::pow(2.0 * pi * output_hz, 2);
  }
  return 0.0;
}

double source_density(const NoiseFile& noise, const NoiseSource& source, double f) {
  const auto& x = noise.offsets_hz;
  const auto& y = source.density;
  if (f < x.front() || f > x.back()) throw ModelError("offset outside the noise table");
  const auto upper = std::upper_bound(x.begin(), x.end(), f);
  const std::size_t i = std::min(static_cast<std::size_t>(upper - x.begin()), x.size() - 1);
  const double weight = std::log(f / x[i - 1]) / std::log(x[i] / x[i - 1]);
  if (y[i - 1] > 0.0 && y[i] > 0.0) return std::exp(std::log(y[i - 1]) + weight * std::log(y[i] / y[i - 1]));
  return y[i - 1] + weight * (y[i] - y[i - 1]);
}

JitterFigures integrate_jitter(const LinearLoop& loop, const NoiseFile& noise, double low_hz, double high_hz) {
  if (noise.offsets_hz.front() > low_hz || noise.offsets_hz.back() < high_hz) {
    throw ModelError("the noise offsets must span " + std::to_string(low_hz) + " to " + std::to_string(high_hz) + " Hz");
  }
  const double output_hz = loop.ratio * loop.ref_hz;
  if (std::abs(noise.carrier_hz / output_hz - 1.0) > 0.01) {
    throw ModelError("the noise file was taken at " + std::to_string(noise.carrier_hz / 1e6) + " MHz, not at the " +
                     std::to_string(output_hz / 1e6) + " MHz output");
  }

  // Trapezoids on a logarithmic grid, 2000 points a decade
  const int points = static_cast<int>(std::ceil(2000.0 * std::log10(high_hz / low_hz))) + 1;
  JitterFigures figures;
  double total = 0.0;
  for (const NoiseSource& source : noise.sources) {
    double phase_squared = 0.0;
    double previous_f = low_hz;
    double previous = loop.gain_squared(source.kind, low_hz, noise) * source_density(noise, source, low_hz);
    for (int k = 1; k < points; ++k) {
      const double f = low_hz * std::pow(high_hz / low_hz, static_cast<double>(k) / (points - 1));
      const double value = loop.gain_squared(source.kind, f, noise) * source_density(noise, source, std::min(f, high_hz));
      phase_squared += 0.5 * (value + previous) * (f - previous_f);
      previous = value;
      previous_f = f;
    }
    const double jitter = std::sqrt(phase_squared) / (2.0 * pi * output_hz);
    figures.sources_s.emplace_back(source.name, jitter);
    total += jitter * jitter;
  }
  figures.total_s = std::sqrt(total);
  return figures;
}

}  // namespace slarix::loop
