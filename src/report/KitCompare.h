// ============================================================
// KitCompare.h  Own NLDM tables against the kit's tables
// ============================================================
#pragma once

#include <string>
#include <vector>

#include "config/Model.h"

namespace cupring {

// One compared entry
struct KitEntry {
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition
  double slew = 0.0;  // seconds
  double load = 0.0;  // farads, the own table's external load
  double kit_load = 0.0;  // farads, where the kit table was read
  double own = 0.0;
  double kit = 0.0;
  double error_percent = 0.0;  // 100 (own - kit) / kit
  bool outside = false;        // read beyond the kit's index, so extended
};

struct KitComparison {
  std::string convention;  // "index" or "physical"
  std::vector<KitEntry> entries;
  double median_abs_percent = 0.0;
};

// Compares every entry of the own four tables, indexed by external load,
// with the kit's, whose index holds the driven pin's own capacitance.
// Convention "index" reads the kit at the own written index, the external
// load plus `own_pin_capacitance`; "physical" reads it at the same external
// load, plus `kit_pin_capacitance`. Both are 0 for a pin that is no inout.
// Throws std::invalid_argument on an empty table or a kit value of zero.
KitComparison compare_with_kit(const NldmArc& own, const NldmArc& kit, const std::string& convention,
                               double kit_pin_capacitance, double own_pin_capacitance = 0.0);

// Both conventions of one table, met when each median is within the bound
struct KitJudgement {
  std::vector<KitComparison> comparisons;  // index, then physical
  bool met = false;
};
KitJudgement judge_with_kit(const NldmArc& own, const NldmArc& kit, double kit_pin_capacitance,
                            double own_pin_capacitance, double bound_percent);

// Median of |values|; throws std::invalid_argument when empty.
double median_abs(std::vector<double> values);

}  // namespace cupring
