// ============================================================
// Table.cpp  Bilinear lookup of NLDM tables
// ============================================================
#include "spice/Table.h"

#include <cmath>
#include <stdexcept>

namespace cupring {

namespace {

size_t interval(const std::vector<double>& index, double x) {
  if (index.size() < 2) throw std::invalid_argument("an index needs two points");
  if (x < index.front() || x > index.back()) throw std::out_of_range("lookup outside the index");
  size_t i = 0;
  while (i + 2 < index.size() && x > index[i + 1]) ++i;
  return i;
}

}  // namespace

double table_lookup(const NldmTable& table, double slew, double load) {
  size_t i = interval(table.index_1, slew);
  size_t j = interval(table.index_2, load);
  double u = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
  double v = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
  const auto& values = table.values;
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
         (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

bool within_bound(double table_value, double simulated, double percent, double absolute) {
  double error = std::fabs(table_value - simulated);
  return error <= std::max(percent / 100.0 * std::fabs(simulated), absolute);
}

}  // namespace cupring
