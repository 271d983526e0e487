// ============================================================
// Table.cpp  Bilinear lookup of NLDM tables
// ============================================================
#include "spice/Table.h"

#include <cmath>
#include <stdexcept>

namespace cupring {

namespace {

// Interval [i0, i1] of `index` holding x, and the fraction along it
void locate(const std::vector<double>& index, double x, TableEdge edge, size_t& i0, size_t& i1, double& u) {
  if (index.empty()) throw std::invalid_argument("a table has an empty index");
  if (edge == TableEdge::Inside) {
    if (index.size() < 2) throw std::invalid_argument("an index needs two points");
    if (x < index.front() || x > index.back()) throw std::out_of_range("lookup outside the index");
  }
  i0 = 0;
  if (index.size() == 1) {
    i1 = 0;
    u = 0.0;
    return;
  }
  while (i0 + 2 < index.size() && x > index[i0 + 1]) ++i0;
  i1 = i0 + 1;
  u = (x - index[i0]) / (index[i1] - index[i0]);
}

}  // namespace

double table_lookup(const NldmTable& table, double slew, double load, TableEdge edge) {
  size_t i0, i1, j0, j1;
  double u, v;
  locate(table.index_1, slew, edge, i0, i1, u);
  locate(table.index_2, load, edge, j0, j1, v);
  if (table.values.size() != table.index_1.size()) throw std::invalid_argument("table rows do not match index_1");
  for (const auto& row : table.values)
    if (row.size() != table.index_2.size()) throw std::invalid_argument("table row does not match index_2");
  const auto& t = table.values;
  return (1 - u) * (1 - v) * t[i0][j0] + u * (1 - v) * t[i1][j0] + (1 - u) * v * t[i0][j1] + u * v * t[i1][j1];
}

bool within_bound(double table_value, double simulated, double percent, double absolute) {
  double error = std::fabs(table_value - simulated);
  return error <= std::max(percent / 100.0 * std::fabs(simulated), absolute);
}

}  // namespace cupring
