// Reference spur from edge phase
#pragma once

#include <cstddef>
#include <vector>

namespace slarix::measure {

struct SpurFigures {
  double beta;       // peak phase deviation at the reference frequency, rad
  double spur_dbc;   // each sideband, dBc
  int ratio;         // output edges per reference cycle
  std::size_t samples;
};

// The window is the last `cycles` reference cycles, from reference edge
// r0 to rM, and at least two. It must hold ratio * cycles output edges, and
// the output period must be within 1 % of the reference period over ratio.
//
// The output edges t_i stand for ideal edges a + b i plus a phase pattern
// that repeats every reference cycle. Such a pattern adds the same amount
// to the mean edge time of every cycle, so a straight line through the
// cycle means gives the drift b ratio a cycle exactly, however few the
// cycles and whatever the pattern's harmonics. The phase deviation is
// phi_i = 2 pi (t_i - a - b i) / b. Its DFT over the Ns = ratio * cycles
// edges is taken at bin `cycles`, which is the reference frequency
// exactly because the window holds whole reference cycles, so
// beta = 2 |sum phi_i exp(-j 2 pi cycles i / Ns)| / Ns. Narrow-band phase
// modulation puts J1(beta), close to beta / 2, in each sideband, so
// spur_dbc = 20 log10(beta / 2).
//
// Limits: the formula holds for beta well below 1 (at beta = 0.2 it reads
// 0.04 dB high). The phase is sampled once per output cycle, so it sees
// nothing above half the output frequency, and amplitude modulation is
// ignored. A drift that bends within the window, such as a loop still
// settling, is not removed and leaks into the bin.
SpurFigures reference_spur(const std::vector<double>& reference, const std::vector<double>& clock,
                           std::size_t cycles);

}  // namespace slarix::measure
