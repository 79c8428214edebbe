// Model agreement on a phase step
#include "measure/agreement.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/waveform.hpp"

namespace slarix::measure {

namespace {

std::string picoseconds(double seconds) {
  char text[64];
  std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
  return text;
}

}  // namespace

AgreementFigures model_agreement(const std::vector<double>& transistor, const std::vector<double>& model,
                                 double step) {
  if (!std::isfinite(step) || step == 0.0) throw MeasureError("the phase step must be a non-zero number");
  if (transistor.size() != model.size()) {
    throw MeasureError("the transistor response has " + std::to_string(transistor.size()) +
                       " cycles and the model's " + std::to_string(model.size()));
  }
  if (transistor.size() < 3) {
    throw MeasureError("the responses hold " + std::to_string(transistor.size()) + " cycles, 3 needed");
  }

  // Both responses must start on the step's side
  const double sign = step > 0.0 ? 1.0 : -1.0;
  if (!(transistor.front() * sign > 0.0) || !(model.front() * sign > 0.0)) {
    throw MeasureError("first offsets " + picoseconds(transistor.front()) + " (transistors) and " +
                       picoseconds(model.front()) + " (model) do not both follow a step of " +
                       picoseconds(step));
  }

  // Take the widest gap
  AgreementFigures figures{0.0, 0, transistor.size()};
  for (std::size_t k = 0; k < transistor.size(); ++k) {
    if (!std::isfinite(transistor[k]) || !std::isfinite(model[k])) {
      throw MeasureError("cycle " + std::to_string(k) + " has an offset that is not a number");
    }
    const double gap = std::abs(model[k] - transistor[k]) / std::abs(step);
    if (gap > figures.error_fraction) {
      figures.error_fraction = gap;
      figures.worst_cycle = k;
    }
  }
  return figures;
}

std::vector<double> read_response(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw MeasureError("cannot read the response file " + path);
  std::vector<double> offsets;
  std::string line;
  std::size_t number = 0;
  while (std::getline(input, line)) {
    ++number;
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::string first;
    if (!(fields >> first)) continue;

    // Expect the cycle count in order, then one offset
    const std::string where = path + " line " + std::to_string(number);
    char* end = nullptr;
    const long cycle = std::strtol(first.c_str(), &end, 10);
    if (*end != '\0' || cycle != static_cast<long>(offsets.size())) {
      throw MeasureError(where + ": expected cycle " + std::to_string(offsets.size()) + ", read '" + first + "'");
    }
    std::string value;
    std::string extra;
    if (!(fields >> value) || (fields >> extra)) throw MeasureError(where + ": expected 'cycle offset'");
    const double offset = std::strtod(value.c_str(), &end);
    if (*end != '\0' || !std::isfinite(offset)) throw MeasureError(where + ": '" + value + "' is not a number");
    offsets.push_back(offset);
  }
  if (offsets.empty()) throw MeasureError(path + " holds no response");
  return offsets;
}

}  // namespace slarix::measure
