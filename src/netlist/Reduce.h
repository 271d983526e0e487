// ============================================================
// Reduce.h  Lossless capacitor reduction of an extracted netlist
// ============================================================
#pragma once

#include <cstdint>
#include <string>

namespace cupring {

// Capacitance held exactly, in units of 1e-24 F, so that sums do not round.
using Yoctofarads = std::int64_t;

struct ReducedNetlist {
  std::string path;
  long before = 0;         // capacitor cards read
  long zero = 0;           // of them, 0 F and dropped
  long merged = 0;         // of them, folded into an earlier one on the same two nets
  long after = 0;          // capacitor cards written
  Yoctofarads total_before = 0;
  Yoctofarads total_after = 0;
};

// Capacitance of a SPICE value such as 0.00965f, 1.2e-15 or 3p. Returns
// false when the text is no number or is finer than 1e-24 F.
bool parse_capacitance(const std::string& text, Yoctofarads& value);

// Exact text of a capacitance in femtofarads, e.g. 11.9568f.
std::string capacitance_text(Yoctofarads value);

// Writes `output` as `input` with every 0 F capacitor dropped and the
// capacitors between the same two nets of a subcircuit (either order)
// merged into the first of them, which keeps its place and name. Other
// cards are kept as written. Throws InputError naming the line of a
// capacitor card whose value is missing or no number, and when the total
// written differs from the total read.
ReducedNetlist reduce_capacitors(const std::string& input, const std::string& output);

}  // namespace cupring
