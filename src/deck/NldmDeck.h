// ============================================================
// NldmDeck.h  NLDM transient decks and their measures
// ============================================================
#pragma once

#include <string>
#include <vector>

#include "config/Config.h"
#include "deck/DriverDeck.h"
#include "spice/Runner.h"

namespace cupring {

// Net inside the cell whose level and extremes a one-point deck records
struct Probe {
  std::string name;  // node of the deck's copy, and suffix of its measures
  std::string node;  // the net in the deck: a port's own node, else a hierarchical name
};

struct NldmSetup {
  const Config* config = nullptr;
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const Arc* arc = nullptr;
  const KitHeader* header = nullptr;
  std::string template_path;
  DriverPlan* driver = nullptr;  // active modes: the sized driver of the input, covering every slew asked
  std::string netlist;           // a sub-netlist in place of the cell's own
  std::vector<Probe> probes;     // one-point decks: level_, low_ and high_ of each
  bool timing_only = false;      // no input charge read, so no DC sweep and the shorter window
};

struct NldmPoint {
  double slew = 0.0;  // seconds
  double load = 0.0;  // farads
};

struct NldmPointResult {
  double cell_rise = 0.0;
  double cell_fall = 0.0;
  double rise_transition = 0.0;
  double fall_transition = 0.0;
  double capacitance_rise = 0.0;  // input charge over swing
  double capacitance_fall = 0.0;
  double input_rise = 0.0;  // slews measured on the input pin, derated
  double input_fall = 0.0;
};

// One deck for all points, in one ngspice process. An active driver's point
// runs twice, with the capacitor of its rise and then of its fall, as the
// entries rN and fN.
RunRequest nldm_request(const NldmSetup& setup, const std::vector<NldmPoint>& points,
                        const std::string& label);

// Delays, slews and input capacitances of each point, from the run's
// measures. Without `with_charge`, or on a timing-only deck, the capacitances
// are not taken and stay 0. Where the input is an ideal source
// (every mode but active) its measured slews must lie within kReplayShare
// of the point's slew; an active driver's are reported as measured.
std::vector<NldmPointResult> nldm_results(const NldmSetup& setup,
                                          const std::vector<NldmPoint>& points,
                                          const RunResult& run, bool with_charge = true);

}  // namespace cupring
