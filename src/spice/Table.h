// ============================================================
// Table.h  Bilinear lookup of NLDM tables
// ============================================================
#pragma once

#include "config/Model.h"

namespace cupring {

// Bilinear in the index values, as OpenSTA looks up a two-axis table. A point
// outside the index range throws, because the checks only look inside it.
double table_lookup(const NldmTable& table, double slew, double load);

// Interpolation error against a simulated value: met when the absolute error
// is within the larger of `percent` of the value and `absolute` seconds.
bool within_bound(double table_value, double simulated, double percent, double absolute);

}  // namespace cupring
