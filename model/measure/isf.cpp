// Impulse sensitivity from charge kicks
#include "measure/isf.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "measure/edges.hpp"

namespace slarix::measure {

namespace {

constexpr double two_pi = 6.28318530717958647692;

double value_at(const Trace& trace, double time) {
  const std::vector<double>& t = trace.time;
  if (time < t.front() || time > t.back()) {
    throw MeasureError("time " + std::to_string(time) + " s lies outside " + trace.name);
  }
  const auto upper = std::upper_bound(t.begin(), t.end(), time);
  if (upper == t.end()) return trace.value.back();
  const std::size_t i = static_cast<std::size_t>(upper - t.begin());
  if (i == 0) return trace.value.front();
  const double span = t[i] - t[i - 1];
  const double fraction = span > 0.0 ? (time - t[i - 1]) / span : 0.0;
  return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

// Solve the normal equations of a small least-squares problem
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values) {
  const std::size_t n = rows.front().size();
  std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
  for (std::size_t r = 0; r < rows.size(); ++r) {
    for (std::size_t i = 0; i < n; ++i) {
      if (rows[r][i] == 0.0) continue;
      for (std::size_t j = 0; j < n; ++j) a[i][j] += rows[r][i] * rows[r][j];
      a[i][n] += rows[r][i] * values[r];
    }
  }
  for (std::size_t col = 0; col < n; ++col) {
    std::size_t pivot = col;
    for (std::size_t r = col + 1; r < n; ++r) {
      if (std::abs(a[r][col]) > std::abs(a[pivot][col])) pivot = r;
    }
    if (!(std::abs(a[pivot][col]) > 1e-300)) throw MeasureError("the edge fit is singular");
    std::swap(a[col], a[pivot]);
    for (std::size_t r = 0; r < n; ++r) {
      if (r == col) continue;
      const double factor = a[r][col] / a[col][col];
      if (factor == 0.0) continue;
      for (std::size_t j = col; j <= n; ++j) a[r][j] -= factor * a[col][j];
    }
  }
  std::vector<double> solution(n);
  for (std::size_t i = 0; i < n; ++i) solution[i] = a[i][n] / a[i][i];
  return solution;
}

}  // namespace

void cycle_statistics(std::vector<IsfPoint>& points, double max_gap, double& dc, double& rms) {
  if (points.size() < 2) throw MeasureError("too few kicks for the cycle's mean");
  std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.theta < b.theta; });
  double area = 0.0;
  double square = 0.0;
  for (std::size_t i = 0; i < points.size(); ++i) {
    const IsfPoint& here = points[i];
    const IsfPoint& next = points[(i + 1) % points.size()];
    const double gap = (i + 1 < points.size() ? next.theta : next.theta + two_pi) - here.theta;
    if (gap > max_gap) {
      throw MeasureError("the kicks leave a gap of " + std::to_string(gap) + " rad in the cycle at " +
                         std::to_string(here.theta) + " rad");
    }
    area += 0.5 * gap * (here.gamma + next.gamma);
    square += 0.5 * gap * (here.gamma * here.gamma + next.gamma * next.gamma);
  }
  dc = area / two_pi;
  rms = std::sqrt(square / two_pi);
}

IsfResult impulse_sensitivity(const Trace& positive, const Trace& negative, const Kicks& kicks,
                              const IsfSettings& settings) {
  const std::size_t count = kicks.starts.size();
  if (count < settings.min_kicks) {
    throw MeasureError(std::to_string(count) + " kicks given, at least " + std::to_string(settings.min_kicks) +
                       " needed");
  }
  if (!(kicks.width > 0.0) || !std::isfinite(kicks.charge) || kicks.charge == 0.0) {
    throw MeasureError("kick width and charge must be set");
  }
  if (!std::is_sorted(kicks.starts.begin(), kicks.starts.end())) throw MeasureError("kick times must rise");
  if (positive.time != negative.time) {
    throw MeasureError(positive.name + " and " + negative.name + " do not share one time axis");
  }

  // Find the rising crossings of the difference
  Trace difference{positive.name + "-" + negative.name, positive.time, positive.value};
  double peak = 0.0;
  for (std::size_t i = 0; i < difference.value.size(); ++i) {
    difference.value[i] -= negative.value[i];
    peak = std::max(peak, std::abs(difference.value[i]));
  }
  if (!(peak > 0.0)) throw MeasureError("the two traces never differ");
  const std::vector<double> edges = rising_edges(difference, {0.0, 0.2 * peak});

  // Take the edges from the baseline on, and check that none is missing
  std::vector<double> periods;
  for (std::size_t i = 1; i < edges.size(); ++i) periods.push_back(edges[i] - edges[i - 1]);
  if (periods.size() < 4) throw MeasureError("fewer than five edges in the trace");
  std::vector<double> sorted = periods;
  std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
  const double nominal = sorted[sorted.size() / 2];
  const double first_kick = kicks.starts.front();
  const double last_kick = kicks.starts.back();
  const auto begin = std::lower_bound(edges.begin(), edges.end(), first_kick - settings.lead_periods * nominal);
  if (begin == edges.begin() && edges.front() > first_kick - settings.lead_periods * nominal + nominal) {
    throw MeasureError("the trace starts too late for the baseline before the first kick");
  }
  std::vector<double> used(begin, edges.end());
  for (std::size_t i = 1; i < used.size(); ++i) {
    const double ratio = (used[i] - used[i - 1]) / nominal;
    if (ratio < 0.5 || ratio > 1.5) {
      throw MeasureError("an edge is missing or extra near " + std::to_string(used[i]) + " s");
    }
  }
  if (used.empty() || used.back() < last_kick + (settings.settle_periods + 2.0) * nominal) {
    throw MeasureError("the trace ends before the edges after the last kick");
  }

  // Fit one offset a stretch and a drift polynomial, on times less a regular train
  const int order = settings.drift_order;
  if (order < 1) throw MeasureError("drift order must be at least 1");
  const double origin = used.front();
  const double middle = 0.5 * static_cast<double>(used.size() - 1);
  const double span = std::max(1.0, static_cast<double>(used.size() - 1));
  std::vector<std::vector<double>> rows;
  std::vector<double> values;
  std::vector<std::size_t> stretch_edges(count + 1, 0);
  std::vector<std::size_t> stretch_of(used.size(), 0);
  std::vector<bool> kept(used.size(), false);
  for (std::size_t i = 0; i < used.size(); ++i) {
    const std::size_t stretch =
        static_cast<std::size_t>(std::lower_bound(kicks.starts.begin(), kicks.starts.end(), used[i]) - kicks.starts.begin());
    stretch_of[i] = stretch;
    if (stretch > 0 && used[i] < kicks.starts[stretch - 1] + settings.settle_periods * nominal) continue;
    kept[i] = true;
    std::vector<double> row(count + 1 + static_cast<std::size_t>(order), 0.0);
    row[stretch] = 1.0;
    const double u = (static_cast<double>(i) - middle) / span;
    double power = 1.0;
    for (int m = 1; m <= order; ++m) {
      power *= u;
      row[count + static_cast<std::size_t>(m)] = power;
    }
    rows.push_back(row);
    values.push_back(used[i] - origin - static_cast<double>(i) * nominal);
    ++stretch_edges[stretch];
  }
  for (std::size_t stretch = 0; stretch <= count; ++stretch) {
    if (stretch_edges[stretch] < 2) {
      throw MeasureError("fewer than two settled edges between kicks " + std::to_string(stretch) + " and " +
                         std::to_string(stretch + 1) + ": space the kicks further apart");
    }
  }
  const std::vector<double> fit = least_squares(rows, values);

  auto drift = [&](double index) {
    const double u = (index - middle) / span;
    double sum = 0.0;
    double power = 1.0;
    for (int m = 1; m <= order; ++m) {
      power *= u;
      sum += fit[count + static_cast<std::size_t>(m)] * power;
    }
    return sum;
  };
  auto predicted = [&](std::size_t stretch, double index) {
    return origin + index * nominal + fit[stretch] + drift(index);
  };

  double square = 0.0;
  std::size_t residuals = 0;
  for (std::size_t i = 0; i < used.size(); ++i) {
    if (!kept[i]) continue;
    const double error = used[i] - predicted(stretch_of[i], static_cast<double>(i));
    square += error * error;
    ++residuals;
  }

  IsfResult result;
  result.residual = std::sqrt(square / static_cast<double>(residuals));

  // Read each kick's shift, phase and voltage step
  std::vector<double> capacitances;
  double period_sum = 0.0;
  for (std::size_t k = 0; k < count; ++k) {
    const double start = kicks.starts[k];
    const double centre = start + 0.5 * kicks.width;
    const double end = start + kicks.width;

    std::size_t before = 0;
    while (before + 1 < used.size() && used[before + 1] <= centre) ++before;
    const double edge = predicted(k, static_cast<double>(before));
    const double following = predicted(k, static_cast<double>(before + 1));
    const double period = following - edge;
    if (!(period > 0.0) || centre < edge - 0.5 * period) {
      throw MeasureError("kick " + std::to_string(k) + " at " + std::to_string(start) + " s has no edge before it");
    }
    period_sum += period;

    IsfPoint point;
    point.kick = k;
    point.theta = std::fmod(two_pi * (centre - edge) / period, two_pi);
    if (point.theta < 0.0) point.theta += two_pi;
    point.shift = fit[k + 1] - fit[k];
    point.per_coulomb = -two_pi * point.shift / (period * kicks.charge);
    result.points.push_back(point);

    // Compare with the cycle before, one measured period back, because the fitted period
    // is a little off wherever the drift polynomial bends
    if (before == 0) throw MeasureError("kick " + std::to_string(k) + " has no full cycle before it");
    const double previous = used[before] - used[before - 1];
    const double step = (value_at(positive, end) - value_at(positive, end - previous)) -
                        (value_at(positive, start) - value_at(positive, start - previous));
    if (step != 0.0) capacitances.push_back(kicks.charge / step);
  }
  result.period = period_sum / static_cast<double>(count);

  // Take the node's swing over the cycle before the first kick
  double low = value_at(positive, first_kick);
  double high = low;
  for (std::size_t i = 0; i < positive.time.size(); ++i) {
    if (positive.time[i] < first_kick - result.period || positive.time[i] > first_kick) continue;
    low = std::min(low, positive.value[i]);
    high = std::max(high, positive.value[i]);
  }
  result.swing = high - low;

  if (capacitances.size() < count / 2) throw MeasureError("too few kicks moved the node's voltage");
  std::nth_element(capacitances.begin(), capacitances.begin() + capacitances.size() / 2, capacitances.end());
  result.capacitance = capacitances[capacitances.size() / 2];
  if (!(result.capacitance > 0.0) || !(result.swing > 0.0)) {
    throw MeasureError("the kicks give no positive node capacitance or swing");
  }
  result.qmax = result.capacitance * result.swing;
  for (IsfPoint& point : result.points) point.gamma = point.per_coulomb * result.qmax;

  // Judge the fit against the shifts it found
  double shift_square = 0.0;
  for (const IsfPoint& point : result.points) shift_square += point.shift * point.shift;
  const double shift_rms = std::sqrt(shift_square / static_cast<double>(count));
  if (!(result.residual < 0.25 * shift_rms)) {
    throw MeasureError("edge fit residual " + std::to_string(result.residual * 1e15) + " fs against shifts of " +
                       std::to_string(shift_rms * 1e15) + " fs rms: the kicks are lost in numerical noise");
  }

  cycle_statistics(result.points, two_pi / 8.0, result.dc, result.rms);
  return result;
}

}  // namespace slarix::measure
