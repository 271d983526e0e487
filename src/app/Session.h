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
#include "spice/Runner.h"

namespace cupring {

struct CellRun {
  CellResult result;
  KitHeader header;
  std::vector<ArcCharacterisation> arcs;
};

class Session {
public:
  explicit Session(Tcl_Interp* interp);

  Config config;
  std::map<std::string, CellRun> runs;  // CORNER/CELL
  std::unique_ptr<Runner> runner;
  std::string deck_folder = "decks";
  RefineOptions refine;
};

// Registers read_configuration, read_cell, read_cell_list, characterise_nldm,
// write_liberty and write_nldm_report.
void register_flow_commands(Tcl_Interp* interp, Session& session);

}  // namespace cupring
