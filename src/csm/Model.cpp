// ============================================================
// Model.cpp  Multilinear lookup of CSM tables
// ============================================================
#include "csm/Model.h"

#include <algorithm>
#include <stdexcept>

namespace cupring {

double CsmTable::at(const std::vector<double>& volts) const { return at(volts, nullptr); }

double CsmTable::at(const std::vector<double>& volts, std::vector<double>* slopes) const {
  size_t count = grids.size();
  if (count < 1 || count > 3 || volts.size() != count)
    throw std::invalid_argument("table of " + std::to_string(count) + " axes looked up at " +
                                std::to_string(volts.size()) + " voltages");
  size_t size = 1;
  size_t lower[3] = {0, 0, 0}, strides[3] = {0, 0, 0};
  double weight[3] = {0, 0, 0}, inverse[3] = {0, 0, 0};
  bool moving[3] = {false, false, false};
  for (size_t axis = count; axis-- > 0;) {
    const std::vector<double>& grid = grids[axis];
    if (grid.empty()) throw std::invalid_argument("table axis " + std::to_string(axis) + " is empty");
    strides[axis] = size;
    size *= grid.size();
    if (grid.size() == 1) continue;
    double v = std::clamp(volts[axis], grid.front(), grid.back());
    size_t i = std::upper_bound(grid.begin(), grid.end(), v) - grid.begin();
    i = std::clamp<size_t>(i, 1, grid.size() - 1) - 1;
    lower[axis] = i;
    inverse[axis] = 1.0 / (grid[i + 1] - grid[i]);
    weight[axis] = (v - grid[i]) * inverse[axis];
    moving[axis] = volts[axis] >= grid.front() && volts[axis] <= grid.back();
  }
  if (values.size() != size)
    throw std::invalid_argument("table holds " + std::to_string(values.size()) + " values for " +
                                std::to_string(size) + " grid points");

  double sum = 0.0;
  if (slopes) slopes->assign(count, 0.0);
  for (size_t corner = 0; corner < (size_t(1) << count); ++corner) {
    double w = 1.0;
    size_t index = 0;
    bool valid = true;
    double factor[3];
    for (size_t axis = 0; axis < count; ++axis) {
      bool upper = (corner >> axis) & 1;
      if (upper && grids[axis].size() == 1) {
        valid = false;
        break;
      }
      factor[axis] = upper ? weight[axis] : 1.0 - weight[axis];
      w *= factor[axis];
      index += (lower[axis] + (upper ? 1 : 0)) * strides[axis];
    }
    if (!valid) continue;
    double value = values[index];
    sum += w * value;
    if (!slopes) continue;
    for (size_t axis = 0; axis < count; ++axis) {
      if (!moving[axis]) continue;
      double others = 1.0;
      for (size_t other = 0; other < count; ++other)
        if (other != axis) others *= factor[other];
      bool upper = (corner >> axis) & 1;
      (*slopes)[axis] += (upper ? inverse[axis] : -inverse[axis]) * others * value;
    }
  }
  return sum;
}

}  // namespace cupring
