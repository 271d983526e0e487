// ============================================================
// Table.h  Bilinear lookup of NLDM tables
// ============================================================
#pragma once

#include "config/Model.h"

namespace cupring {

// What a lookup does beyond the index: the own checks only look inside it,
// while the kit's tables are read as OpenSTA reads them, with the edge
// interval extended linearly (an index of one point is constant).
enum class TableEdge { Inside, Extend };

// Bilinear in the index values, as OpenSTA looks up a two-axis table. A
// point outside the index throws std::out_of_range under TableEdge::Inside;
// a ragged table or an empty index throws std::invalid_argument.
double table_lookup(const NldmTable& table, double slew, double load, TableEdge edge = TableEdge::Inside);

// Interpolation error against a simulated value: met when the absolute error
// is within the larger of `percent` of the value and `absolute` seconds.
bool within_bound(double table_value, double simulated, double percent, double absolute);

}  // namespace cupring
