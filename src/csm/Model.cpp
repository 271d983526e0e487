// ============================================================
// Model.cpp  Multilinear lookup of CSM tables
// ============================================================
#include "csm/Model.h"

#include <algorithm>
#include <stdexcept>

namespace cupring {

double CsmTable::at(const std::vector<double>& volts) const {
  size_t count = grids.size();
  if (count < 1 || count > 3 || volts.size() != count)
    throw std::invalid_argument("table of " + std::to_string(count) + " axes looked up at " +
                                std::to_string(volts.size()) + " voltages");

  // Interval and weight on each axis, the edge value held outside
  size_t size = 1;
  std::vector<size_t> lower(count), strides(count);
  std::vector<double> weight(count);
  for (size_t axis = count; axis-- > 0;) {
    const std::vector<double>& grid = grids[axis];
    if (grid.empty()) throw std::invalid_argument("table axis " + std::to_string(axis) + " is empty");
    strides[axis] = size;
    size *= grid.size();
    double v = std::clamp(volts[axis], grid.front(), grid.back());
    if (grid.size() == 1) {
      lower[axis] = 0;
      weight[axis] = 0.0;
      continue;
    }
    size_t i = std::upper_bound(grid.begin(), grid.end(), v) - grid.begin();
    i = std::clamp<size_t>(i, 1, grid.size() - 1) - 1;
    lower[axis] = i;
    weight[axis] = (v - grid[i]) / (grid[i + 1] - grid[i]);
  }
  if (values.size() != size)
    throw std::invalid_argument("table holds " + std::to_string(values.size()) + " values for " +
                                std::to_string(size) + " grid points");

  // Sum over the corners of the cell
  double sum = 0.0;
  for (size_t corner = 0; corner < (size_t(1) << count); ++corner) {
    double w = 1.0;
    size_t index = 0;
    for (size_t axis = 0; axis < count; ++axis) {
      bool upper = (corner >> axis) & 1;
      if (upper && grids[axis].size() == 1) {
        w = 0.0;
        break;
      }
      w *= upper ? weight[axis] : 1.0 - weight[axis];
      index += (lower[axis] + (upper ? 1 : 0)) * strides[axis];
    }
    if (w != 0.0) sum += w * values[index];
  }
  return sum;
}

}  // namespace cupring
