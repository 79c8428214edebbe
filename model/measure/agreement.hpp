// Model agreement on a phase step
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace slarix::measure {

struct AgreementFigures {
  double error_fraction;  // largest |model - transistor| offset gap over |step|
  std::size_t worst_cycle;
  std::size_t cycles;
};

// Compare two phase-error responses cycle by cycle from the stepped edge on.
// Both must hold the same number of cycles, at least 3, and start with the
// step's sign, so that a swapped sign or a missing cycle cannot pass.
AgreementFigures model_agreement(const std::vector<double>& transistor, const std::vector<double>& model,
                                 double step);

// Read a response file: one line a cycle, "k offset_seconds", k from 0 up,
// with # comments. Any other line is an error.
std::vector<double> read_response(const std::string& path);

}  // namespace slarix::measure
