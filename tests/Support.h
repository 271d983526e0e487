// ============================================================
// Support.h  Shared inputs of the unit tests
// ============================================================
#pragma once

#include "config/Model.h"

namespace cupring {

// Kit header with the sky130 thresholds and units (1ns, 1pf).
inline KitHeader sky130_like_kit() {
  KitHeader kit;
  kit.path = "kit.lib";
  kit.library_name = "kit";
  kit.input_threshold_pct_rise      = kit.input_threshold_pct_fall      = 50.0;
  kit.output_threshold_pct_rise     = kit.output_threshold_pct_fall     = 50.0;
  kit.slew_lower_threshold_pct_rise = kit.slew_lower_threshold_pct_fall = 20.0;
  kit.slew_upper_threshold_pct_rise = kit.slew_upper_threshold_pct_fall = 80.0;
  kit.slew_derate_from_library = 1.0;
  kit.time_unit = "1ns";
  kit.voltage_unit = "1V";
  kit.current_unit = "1mA";
  kit.leakage_power_unit = "1nW";
  kit.pulling_resistance_unit = "1kohm";
  kit.capacitive_load_scale = 1.0;
  kit.capacitive_load_name = "pf";
  kit.time_seconds = 1e-9;
  kit.capacitance_farads = 1e-12;
  kit.nom_process = 1.0;
  kit.nom_temperature = 25.0;
  kit.nom_voltage = 1.8;
  return kit;
}

// 3 x 3 table of 1 + 2 s + 3 l + 5 s l on unequal spacing: the nine values
// (83, 163, 803, 135, 265, 1305, 343, 673, 3313) all differ, so a swapped axis
// or a wrong interval shows. The function is bilinear, so a lookup is exact.
inline double bilinear_exact(double s, double l) { return 1 + 2 * s + 3 * l + 5 * s * l; }

inline NldmTable bilinear_table() {
  NldmTable table;
  table.index_1 = {1.0, 2.0, 6.0};
  table.index_2 = {10.0, 20.0, 100.0};
  for (double s : table.index_1) {
    std::vector<double> row;
    for (double l : table.index_2) row.push_back(bilinear_exact(s, l));
    table.values.push_back(row);
  }
  return table;
}

}  // namespace cupring
