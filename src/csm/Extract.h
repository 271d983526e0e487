// ============================================================
// Extract.h  CSM tables of a one-stage arc from its decks
// ============================================================
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "config/Config.h"
#include "csm/Checks.h"
#include "csm/Model.h"
#include "spice/Runner.h"

namespace cupring {

struct CsmArcSetup {
  const Config* config = nullptr;
  const OperatingCondition* condition = nullptr;
  const Cell* cell = nullptr;
  const Arc* arc = nullptr;
  std::string deck_folder;    // holds csm_dc.sp, csm_ramp.sp and csm_levels.sp
  std::string netlist_folder; // where an arc's CSM sub-netlist is written
};

// Ramp of the capacitance decks: the swing in this many seconds, each
// step of the held node and each return of the ramped one given this long
// to settle, unless the arc names its own (add_csm_arc -ramp_time,
// -settle_time)
constexpr double kCsmRampTime = 100e-12;
constexpr double kCsmRampSettle = 50e-12;

// Figures of the extraction, for the report
struct CsmExtraction {
  CsmModel model;
  std::map<std::string, double> seconds;  // deck -> ngspice wall time, 0 for a cache hit
};

// The model of an arc whose CSM is one stage on out from in, or one
// internal node x with stages x from {in, out} and out from {in, x}:
// currents from nested DC sweeps up and down over every node, the 2 x 2
// capacitance matrix of (in, out) and of (x, out) from ramp decks with the
// other node at its low rail, and the terminal charges integrated from
// them. The model's in is the arc's input pin, or the nodes of
// add_csm_input held together with the pin tied at its low rail. When x
// has off levels (add_csm_node -off) the output stage is split: a stage on
// out from no fan-in holds the whole cell's current and charge with x's
// nodes at their off levels, and the stage on out from {in, x} holds the
// increase over the stage decks' own off level. The stage decks then run
// on the arc's sub-netlist (add_csm_subnet) when it names one, each
// joining net held at its level in the whole cell's operating point. Every fit
// check that applies runs; when any fails the extraction goes on to the end
// and then throws CsmRefusal.
// Any other structure throws InputError: it is not built.
CsmExtraction extract_csm(const CsmArcSetup& setup, Runner& runner, std::ostream& log);

// A model that fails fit checks: its message is the first failure's, and it
// holds every failure and the model as extracted, which a study may play
// but the flow never writes as a model
class CsmRefusal : public CsmCheckError {
 public:
  CsmRefusal(std::vector<std::string> all, CsmExtraction extracted)
      : CsmCheckError(all.front()), failures(std::move(all)), extraction(std::move(extracted)) {}
  std::vector<std::string> failures;
  CsmExtraction extraction;
};

// Table with its axes in the given order of its axis names
CsmTable permuted(const CsmTable& table, const std::vector<std::string>& order);

}  // namespace cupring
