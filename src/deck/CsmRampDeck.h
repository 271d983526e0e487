// ============================================================
// CsmRampDeck.h  Ramp decks of the CSM capacitance matrix
// ============================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "config/Model.h"
#include "csm/Model.h"
#include "deck/CsmDcDeck.h"
#include "spice/Runner.h"

namespace cupring {

// Two forced nodes, axes {first, second}: `ramped` runs across its grid at
// `rate` volts per second at each level of the other. Every other forced
// node stays at its level. The held axis may have one level, for the
// capacitance of one node along its own range.
struct CsmRampRequest : CsmCircuit {
  std::vector<std::string> axes;               // two forced names: the table's axes
  std::vector<std::vector<double>> grids;      // increasing volts of each axis
  std::string ramped;                          // one of the axes
  double rate = 0.0;                           // volts per second
  double settle = 0.0;                         // seconds after each step of the held node
  std::vector<std::string> supplies;           // rail sources sampled too, by their SPICE names
};

RunRequest csm_ramp_request(const CsmRampRequest& request);

// Branch currents of both axes' sources at every grid point while the
// ramped node runs, tables over the request's axes keyed by axis name, and
// the rail sources' keyed by their SPICE names. A missing sample throws
// RunError naming the run.
std::map<std::string, CsmTable> csm_ramp_currents(const CsmRampRequest& request, const RunResult& run);

// Column of the capacitance matrix from one ramp: the circuit draws
// dQ/dt from a source, so C = -(I - I_dc) / rate, with I the branch
// current while ramping and I_dc the DC table of the same source over
// the same axes. Throws std::invalid_argument for tables that differ in
// axes or grids or a rate that is not positive.
CsmTable capacitance_column(const CsmTable& ramp_current, const CsmTable& dc_current, double rate);

}  // namespace cupring
