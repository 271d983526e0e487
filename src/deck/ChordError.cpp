// ============================================================
// ChordError.cpp  Where a table's straight line strays furthest
// ============================================================
#include "deck/ChordError.h"

#include <cmath>
#include <stdexcept>

namespace cupring {

namespace {

struct Sample {
  double x;
  double y;
};

double lagrange(const std::vector<Sample>& samples, double x) {
  double sum = 0.0;
  for (size_t i = 0; i < samples.size(); ++i) {
    double term = samples[i].y;
    for (size_t j = 0; j < samples.size(); ++j)
      if (j != i) term *= (x - samples[j].x) / (samples[i].x - samples[j].x);
    sum += term;
  }
  return sum;
}

// Scan of one curve across the interval
ChordEstimate scan(const std::vector<Sample>& curve, const Sample& left, const Sample& right) {
  const int steps = 512;
  // Rounding alone never moves the estimate off the middle
  const double noise = 1e-9 * (std::fabs(left.y) + std::fabs(right.y));
  ChordEstimate best;
  best.at = 0.5 * (left.x + right.x);
  best.deviation = lagrange(curve, best.at) - 0.5 * (left.y + right.y);
  for (int k = 1; k < steps; ++k) {
    double u = double(k) / steps;
    double x = left.x + u * (right.x - left.x);
    double deviation = lagrange(curve, x) - (left.y + u * (right.y - left.y));
    if (std::fabs(deviation) > std::fabs(best.deviation) + noise) best = {x, deviation};
  }
  return best;
}

}  // namespace

ChordEstimate chord_estimate(const std::vector<double>& grid, const std::vector<double>& values,
                             const std::vector<double>& middles, size_t interval) {
  if (grid.size() < 2) throw std::invalid_argument("a grid line needs two points");
  if (values.size() != grid.size()) throw std::invalid_argument("one value per grid point");
  if (middles.size() + 1 != grid.size()) throw std::invalid_argument("one middle value per interval");
  if (interval + 1 >= grid.size()) throw std::invalid_argument("no such interval");
  for (size_t i = 1; i < grid.size(); ++i)
    if (!(grid[i] > grid[i - 1])) throw std::invalid_argument("grid is not increasing");

  // Grid points and middles in order
  std::vector<Sample> line;
  for (size_t i = 0; i < grid.size(); ++i) {
    line.push_back({grid[i], values[i]});
    if (i < middles.size()) line.push_back({0.5 * (grid[i] + grid[i + 1]), middles[i]});
  }
  size_t first = 2 * interval;
  const Sample& left = line[first];
  const Sample& right = line[first + 2];

  std::vector<std::vector<Sample>> curves;
  if (first >= 1) curves.push_back({line[first - 1], line[first], line[first + 1], line[first + 2]});
  if (first + 3 < line.size()) curves.push_back({line[first], line[first + 1], line[first + 2], line[first + 3]});
  if (curves.empty()) curves.push_back({line[first], line[first + 1], line[first + 2]});

  ChordEstimate worst;
  bool any = false;
  for (const auto& curve : curves) {
    ChordEstimate estimate = scan(curve, left, right);
    if (!any || std::fabs(estimate.deviation) > std::fabs(worst.deviation)) worst = estimate;
    any = true;
  }
  return worst;
}

}  // namespace cupring
