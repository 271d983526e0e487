// ============================================================
// SolverCommands.h  Tcl command that runs a solver case
// ============================================================
#pragma once

#include <tcl.h>

namespace cupring {

// Registers solve_circuit and csm_model.
void register_solver_commands(Tcl_Interp* interp);

}  // namespace cupring
