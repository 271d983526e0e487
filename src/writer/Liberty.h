// ============================================================
// Liberty.h  Per-cell Liberty library text
// ============================================================
#pragma once

#include <string>

#include "config/Model.h"

namespace cupring {

// The `capacitance` written for a pin: the mean of its rise and fall
double written_capacitance(const PinCapacitance& capacitance);

// Library "CELL__CORNER" in the kit's units; throws InputError on a bad table.
std::string write_liberty(const KitHeader& kit, const OperatingCondition& corner, const Cell& cell,
                          const CellResult& result, const std::string& generator_line);

}  // namespace cupring
