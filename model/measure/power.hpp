// Supply power
#pragma once

#include "measure/waveform.hpp"

namespace slarix::measure {

// ngspice gives a supply source's branch current as negative while the
// source delivers power. A 0 V sense source placed with its positive node
// toward the supply reads positive current into the block.
enum class CurrentSense { SupplySource, IntoBlock };

// Mean of V * I between start and end, trapezoidal with the window ends
// interpolated, returned as the power that the block draws in watts
double mean_power(const Trace& voltage, const Trace& current, CurrentSense sense, double start,
                  double end);

}  // namespace slarix::measure
