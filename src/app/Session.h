// ============================================================
// Session.h  Flow commands of the cupring interpreter
// ============================================================
#pragma once

#include <tcl.h>

#include <map>
#include <memory>
#include <string>

#include "config/Config.h"
#include "deck/NldmTable.h"
#include "deck/SubnetProof.h"
#include "netlist/Domains.h"
#include "report/KitCompare.h"
#include "report/KitTable.h"
#include "spice/Runner.h"

namespace cupring {

// Own tables of one arc against the kit's, under both load conventions
struct KitVerdict {
  std::string key;  // plan:arc:CELL/FROM-TO/CORNER
  std::vector<KitComparison> comparisons;
  bool met = false;
  std::string grid;  // the table judged, e.g. "4 x 4"
};

// Sub-netlist of one arc and its proof against the whole cell
struct SubnetRun {
  std::string arc;      // FROM-TO
  std::string path;     // the sub-netlist written
  SubnetPlan plan;
  std::vector<Excursion> excursions;
  std::vector<ProofFigure> proof;
  NldmPoint point;      // the proof point
};

struct CellRun {
  CellResult result;
  KitHeader header;
  std::vector<RefineResult> arcs;  // every arc, written or left out, indexed by external load
  std::vector<double> pin_shift;   // per arc: the own capacitance its written index adds
  std::vector<KitVerdict> kit;
  std::vector<NldmArc> missed;     // judged tables of arcs left out, for trial libraries only
  std::map<std::string, PinDomain> domains;  // every port that is no rail
  std::map<std::string, KitPin> kit_pins;     // the kit's view of the same ports
  std::vector<std::shared_ptr<DriverPlan>> drivers;  // sized active drivers of the arcs' inputs
  std::vector<SubnetRun> subnets;
};

class Session {
public:
  explicit Session(Tcl_Interp* interp);

  Config config;
  std::map<std::string, CellRun> runs;  // CORNER/CELL
  std::unique_ptr<Runner> runner;
  std::string deck_folder = "decks";
  RefineOptions refine;
  double kit_bound_percent = 25.0;  // median against the kit's tables, unless the cell names its own
};

// Registers read_configuration, read_cell, read_cell_list, characterise_nldm,
// compare_grids, write_liberty, write_nldm_report, write_kit_histogram,
// kit_compared, driver_floors, and cell_fixture and run_decks for study decks.
void register_flow_commands(Tcl_Interp* interp, Session& session);

}  // namespace cupring
