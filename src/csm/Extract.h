// ============================================================
// Extract.h  CSM tables of a one-stage arc from its decks
// ============================================================
#pragma once

#include <map>
#include <ostream>
#include <string>

#include "config/Config.h"
#include "csm/Model.h"
#include "spice/Runner.h"

namespace cupring {

struct CsmArcSetup {
  const Config* config = nullptr;
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const Arc* arc = nullptr;
  std::string deck_folder;  // holds csm_dc.sp and csm_ramp.sp
};

// Ramp of the capacitance decks: the swing in this many seconds, each
// step of the held node given this long to settle
constexpr double kCsmRampTime = 100e-12;
constexpr double kCsmRampSettle = 50e-12;

// Figures of the extraction, for the report
struct CsmExtraction {
  CsmModel model;
  std::map<std::string, double> seconds;  // deck -> ngspice wall time, 0 for a cache hit
};

// The one-stage model of an arc whose CSM is a single stage on out with
// fan-in in: I_o(Vout, Vin) from nested DC sweeps up and down, the 2 x 2
// capacitance matrix of (Vin, Vout) from two ramp decks, and the terminal
// charges Q_in and Q_out integrated from it. Every fit check that applies
// runs, and the first that fails throws CsmCheckError. An arc with
// internal nodes throws InputError: their extraction is not built.
CsmExtraction extract_one_stage(const CsmArcSetup& setup, Runner& runner, std::ostream& log);

}  // namespace cupring
