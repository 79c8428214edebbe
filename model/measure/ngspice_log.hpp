// ngspice run figures
#pragma once

#include <string>

namespace slarix::measure {

// CPU seconds of a run from its ngspice log: netlist loading, expansion and
// parsing once, and the last total analysis time
double ngspice_cpu_seconds(const std::string& log_text);

}  // namespace slarix::measure
