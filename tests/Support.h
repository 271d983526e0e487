// ============================================================
// Support.h  Shared inputs of the unit tests
// ============================================================
#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "config/Model.h"
#include "netlist/SpiceReader.h"
#include "spice/Runner.h"
#include "util/Text.h"

namespace cupring {

// ============================================================
// Kit header
// ============================================================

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

// ============================================================
// Made-up decks
// ============================================================

// Operating condition of the made-up cells: an empty model library at 25 C
inline OperatingCondition made_up_condition() {
  OperatingCondition condition;
  condition.name = "tt";
  condition.lib_path = std::string(CUPRING_ROOT) + "/tests/cases/nldm/models.lib";
  condition.lib_section = "tt";
  condition.temperature = 25;
  return condition;
}

// Runner on an emptied folder of its own under build/test-runs
inline Runner fresh_runner(const std::string& folder) {
  std::filesystem::path runs = std::filesystem::path(CUPRING_ROOT) / "build" / "test-runs" / folder;
  std::filesystem::remove_all(runs);
  return Runner(runs.string());
}

// ============================================================
// RC ramp response
// ============================================================

// Fraction of the swing reached by an RC node driven by a 0-to-1 ramp of length T.
inline double ramp_response(double t, double ramp, double tau) {
  if (t <= ramp) return (t - tau * (1.0 - std::exp(-t / tau))) / ramp;
  return 1.0 - tau / ramp * (std::exp(ramp / tau) - 1.0) * std::exp(-t / tau);
}

// Time at which that node crosses `level`, by bisection
inline double ramp_crossing(double level, double ramp, double tau) {
  double low = 0.0, high = ramp + 50.0 * tau;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (ramp_response(middle, ramp, tau) < level ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

// ============================================================
// Lookup table
// ============================================================

// 3 x 3 table of nine unrelated values on unequal spacing (slew 1, 2, 6 by
// load 10, 20, 100). The four corners of every cell differ, so a lookup in
// the wrong interval, on swapped axes or clamped at an edge gives another
// value at the points below.
//
//            l = 10   l = 20   l = 100
//   s = 1       7       19        4
//   s = 2      13        2       31
//   s = 6       5       23       11
inline NldmTable uneven_table() {
  NldmTable table;
  table.index_1 = {1.0, 2.0, 6.0};
  table.index_2 = {10.0, 20.0, 100.0};
  table.values  = {{7.0, 19.0, 4.0}, {13.0, 2.0, 31.0}, {5.0, 23.0, 11.0}};
  return table;
}

struct TablePoint {
  double slew;
  double load;
  double value;
};

// Off-grid points inside the index, worked out from the corners of their cell:
// u = (s - s0) / (s1 - s0), v = (l - l0) / (l1 - l0), and
// value = (1-u)(1-v) t(s0,l0) + u(1-v) t(s1,l0) + (1-u)v t(s0,l1) + uv t(s1,l1).
inline std::vector<TablePoint> inside_points() {
  return {
      // first interval of both: u = 0.25, v = 0.2
      // 0.75*0.8*7 + 0.25*0.8*13 + 0.75*0.2*19 + 0.25*0.2*2 = 4.2 + 2.6 + 2.85 + 0.1
      {1.25, 12.0, 9.75},
      // last interval of both: u = 3/4 = 0.75, v = 40/80 = 0.5
      // 0.25*0.5*2 + 0.75*0.5*23 + 0.25*0.5*31 + 0.75*0.5*11 = 0.25 + 8.625 + 3.875 + 4.125
      {5.0, 60.0, 16.875},
      // first slew interval, last load interval: u = 0.5, v = 60/80 = 0.75
      // 0.5*0.25*19 + 0.5*0.25*2 + 0.5*0.75*4 + 0.5*0.75*31 = 2.375 + 0.25 + 1.5 + 11.625
      {1.5, 80.0, 15.75},
      // last slew interval, first load interval: u = 1/4 = 0.25, v = 0.5
      // 0.75*0.5*13 + 0.25*0.5*5 + 0.75*0.5*2 + 0.25*0.5*23 = 4.875 + 0.625 + 0.75 + 2.875
      {3.0, 15.0, 9.125},
  };
}

// Text of one card, by subcircuit and card name, in a written netlist
inline std::string card_text(const std::string& path, const std::string& subckt, const std::string& card) {
  auto blocks = cupring::read_blocks(path, "written netlist");
  auto found = blocks.find(cupring::lower(subckt));
  if (found == blocks.end()) return "";
  for (const cupring::Card& one : found->second.cards)
    if (cupring::lower(cupring::split_words(one.text)[0]) == cupring::lower(card)) return one.text;
  return "";
}

}  // namespace cupring
