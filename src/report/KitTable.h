// ============================================================
// KitTable.h  Timing tables of a shipped kit Liberty
// ============================================================
#pragma once

#include <string>

#include "config/Model.h"

namespace cupring {

// The cell_rise, cell_fall, rise_transition and fall_transition tables of the
// timing group of `cell` whose pin, related_pin and `when` match (the `when`
// compared with all blanks removed; an empty `when` matches a group without
// one). Values and indexes are converted to seconds and farads by the file's
// own time_unit and capacitive_load_unit. A missing file, cell, pin or group,
// a group found twice, a table whose template is not defined before the cell
// or is not slew by load, or a table that is garbled, ragged or not increasing
// throws InputError naming the file and line.
NldmArc read_kit_arc(const std::string& path, const std::string& cell, const std::string& pin,
                     const std::string& related_pin, const std::string& when);

// The `capacitance` attribute of a pin of the kit's cell, in farads.
double read_kit_pin_capacitance(const std::string& path, const std::string& cell, const std::string& pin);

// Domain and capacitance of a pin of the kit's cell, for the reports; an
// attribute the pin lacks is left empty or zero.
struct KitPin {
  std::string related_power_pin;
  std::string related_ground_pin;
  double capacitance = 0.0;  // farads
};
KitPin read_kit_pin(const std::string& path, const std::string& cell, const std::string& pin);

}  // namespace cupring
