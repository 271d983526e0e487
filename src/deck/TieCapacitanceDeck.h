// ============================================================
// TieCapacitanceDeck.h  Tied pin capacitances in one deck
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/Model.h"
#include "spice/Runner.h"

namespace cupring {

// Levels a measured pin swings between; its tie level must be one of them.
struct PinSwing {
  double low = 0.0;   // volts
  double high = 0.0;
};

struct TieCapacitanceSetup {
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const TieCapacitanceRequest* request = nullptr;
  const KitHeader* header = nullptr;
  std::map<std::string, PinSwing> swings;  // every pin of the request
  std::string template_path;
  double settle = 5e-9;  // seconds after each edge
};

// One deck for the whole pin list: a transient per pin, switched by alter.
RunRequest tie_capacitance_request(const TieCapacitanceSetup& setup);

// Rise and fall capacitance in farads, in the order of the request's pins.
std::vector<PinCapacitance> tie_capacitance_results(const TieCapacitanceSetup& setup, const RunResult& run);

}  // namespace cupring
