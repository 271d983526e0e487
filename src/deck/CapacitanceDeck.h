// ============================================================
// CapacitanceDeck.h  Input pin capacitance as charge over swing
// ============================================================
#pragma once

#include "deck/NldmDeck.h"

namespace cupring {

struct CapacitanceSetup {
  const Config* config = nullptr;
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const CapacitanceRequest* request = nullptr;
  const KitHeader* header = nullptr;
  std::string template_path;
  double settle = 5e-9;  // seconds after each edge
};

RunRequest capacitance_request(const CapacitanceSetup& setup);

// Rise and fall capacitance in farads from the run's measures.
PinCapacitance capacitance_result(const CapacitanceSetup& setup, const RunResult& run);

}  // namespace cupring
